switch_pair on-resistance match of the two switches, both on, 0.001 V across each
* written by sielay.build from specs/switch_pair.yaml; do not edit
xdut s d1 d2 g1 g2 body switch_pair

vvdd vdd 0 {vdd}
vbody body vdd 0
vg1 g1 0 0
vg2 g2 0 0
vs s 0 0.9
vd1 d1 0 0.899
vd2 d2 0 0.899

.control
op
let ron1 = 0.001 / abs(i(vd1))
let ron2 = 0.001 / abs(i(vd2))
let mismatch = 100 * abs(ron1 / ron2 - 1)
echo "ron1_ohm = $&ron1"
echo "ron2_ohm = $&ron2"
echo "ron_mismatch_pct = $&mismatch"
.endc
.end
