attenuator output currents at step 5, trim word 3, against the verilog-a view
* written by sielay.build from specs/attenuator.yaml; do not edit
* the point: 0.6 V differential at the inputs around the 0.9 V virtual grounds
xdut inp inn outp outn step_0 step_1 step_2 step_3 trim_0 trim_1 trim_2 vdd vss attenuator
nview inp inn view_outp view_outn step_0 step_1 step_2 step_3 trim_0 trim_1 trim_2 vdd vss view_attenuator
.model view_attenuator attenuator

vvdd vdd 0 {vdd}
vvss vss 0 0
vinp inp 0 1.2
vinn inn 0 0.6
voutp outp 0 0.9
voutn outn 0 0.9
vview_outp view_outp 0 0.9
vview_outn view_outn 0 0.9

vstep_0 step_0 0 {vdd}
vstep_1 step_1 0 0
vstep_2 step_2 0 {vdd}
vstep_3 step_3 0 0
vtrim_0 trim_0 0 {vdd}
vtrim_1 trim_1 0 {vdd}
vtrim_2 trim_2 0 0

.control
op
let dut = 1e6 * (i(voutp) - i(voutn))
let model = 1e6 * (i(vview_outp) - i(vview_outn))
let error = 100 * abs(model / dut - 1)
echo "dut_current_ua = $&dut"
echo "model_current_ua = $&model"
echo "model_error_pct = $&error"
.endc
.end
