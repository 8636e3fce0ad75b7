resistor_array resistor ratio: each port 0.75 V above mid in its own copy, the other ports open
* written by sielay.build from specs/resistor_array.yaml; do not edit
* expected resistance to mid from the kit's typical model at 27 C: ta 504709.7 ohm, tb 504709.7 ohm
xta drive_ta open_ta_tb ref vss resistor_array
xtb open_tb_ta drive_tb ref vss resistor_array

vss vss 0 0
vref ref 0 0.9
vta drive_ta 0 1.65
vtb drive_tb 0 1.65

.control
op
let r_ta = 0.75 / (-i(vta))
echo "r_ta_ohm = $&r_ta"
let r_tb = 0.75 / (-i(vtb))
echo "r_tb_ohm = $&r_tb"
* ratio error: each port's resistance over the first port's, against the expected ratio
let ratio_error = 0
let error_tb = 100 * abs((r_tb / r_ta) / 1 - 1)
if error_tb > ratio_error
  let ratio_error = error_tb
end
echo "ratio_error_pct = $&ratio_error"
.endc
.end
