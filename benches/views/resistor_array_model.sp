resistor_array verilog-a view against the cell: resistance from ta to mid, the other ports open
* written by sielay.build from specs/resistor_array.yaml; do not edit
* the point: the bench's first port at the same 0.75 V above mid, where the view's
* missing voltage coefficients are smallest
xdut drive_ta open_ta_tb ref vss resistor_array
nview view_drive view_open_ta_tb ref vss view_resistor_array
.model view_resistor_array resistor_array

vss vss 0 0
vref ref 0 0.9
vdut drive_ta 0 1.65
vview view_drive 0 1.65

.control
op
let dut = 0.75 / (-i(vdut))
let model = 0.75 / (-i(vview))
let error = 100 * abs(model / dut - 1)
echo "dut_ohm = $&dut"
echo "model_ohm = $&model"
echo "model_error_pct = $&error"
.endc
.end
