switch_pair verilog-a view against the cell: on-resistance of the first switch
* written by sielay.build from specs/switch_pair.yaml; do not edit
* the point: the characterisation's own, source at 0.9 V and 0.001 V across the switch, gate fully on
xdut s d1 d2 g1 g2 body switch_pair
nview view_s view_d1 view_d2 g1 g2 body view_switch_pair
.model view_switch_pair switch_pair

vvdd vdd 0 {vdd}
vbody body vdd 0
vg1 g1 0 0
vg2 g2 0 {vdd}
vs s 0 0.9
vd1 d1 0 0.899
vd2 d2 0 0.899
vview_s view_s 0 0.9
vview_d1 view_d1 0 0.899
vview_d2 view_d2 0 0.899

.control
op
let dut = 0.001 / abs(i(vd1))
let model = 0.001 / abs(i(vview_d1))
let error = 100 * abs(model / dut - 1)
echo "dut_ohm = $&dut"
echo "model_ohm = $&model"
echo "model_error_pct = $&error"
.endc
.end
