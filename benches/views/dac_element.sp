dac_element outputs at the virtual grounds, data high and enabled, against the verilog-a view
* written by sielay.build from specs/dac_element.yaml; do not edit
* the point: both outputs at 0.9 V, the references 1.65 V and 0.15 V, as in the modulator
xdut d en outp outn vrefp vrefm vcm vdd vss dac_element
nview d en view_outp view_outn vrefp vrefm vcm vdd vss view_dac_element
.model view_dac_element dac_element

vvdd vdd 0 {vdd}
vvss vss 0 0
vrefp vrefp 0 1.65
vrefm vrefm 0 0.15
vvcm vcm 0 0.9
voutp outp 0 0.9
voutn outn 0 0.9
vview_outp view_outp 0 0.9
vview_outn view_outn 0 0.9
vd d 0 {vdd}
ven en 0 {vdd}

.control
op
let outp = 1e9 * i(voutp)
let outn = 1e9 * i(voutn)
let dut = 1e9 * (i(voutp) - i(voutn))
let model = 1e9 * (i(vview_outp) - i(vview_outn))
let error = 100 * abs(model / dut - 1)
echo "outp_na = $&outp"
echo "outn_na = $&outn"
echo "dut_current_na = $&dut"
echo "model_current_na = $&model"
echo "model_error_pct = $&error"
.endc
.end
