switch pair on-resistance match
xdut s d1 d2 g1 g2 vdd switch_pair

vvdd vdd 0 {vdd}
vs s 0 0.9
vd1 d1 0 0.899
vd2 d2 0 0.899
vg1 g1 0 0
vg2 g2 0 0

.control
op
let ron1 = 1e-3 / i(vd1)
let ron2 = 1e-3 / i(vd2)
let mismatch = 100 * abs(ron1 / ron2 - 1)
echo "ron1_ohm = $&ron1"
echo "ron2_ohm = $&ron2"
echo "ron_mismatch_pct = $&mismatch"
.endc
.end
