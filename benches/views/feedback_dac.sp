feedback_dac outputs at the virtual grounds at code 9, every element enabled, against the verilog-a view
* written by sielay.build from specs/feedback_dac.yaml; do not edit
* the point: code 9 of 15, so that 9 elements steer to outp and the rest to outn and the
* differential current is 3 element currents, every switch conducting
xdut d_0 d_1 d_2 d_3 d_4 d_5 d_6 d_7 d_8 d_9 d_10 d_11 d_12 d_13 d_14 en_0 en_1 en_2 en_3 en_4 en_5 en_6 en_7 en_8 en_9 en_10 en_11 en_12 en_13 en_14 outp outn vrefp vrefm vcm vdd vss feedback_dac
nview d_0 d_1 d_2 d_3 d_4 d_5 d_6 d_7 d_8 d_9 d_10 d_11 d_12 d_13 d_14 en_0 en_1 en_2 en_3 en_4 en_5 en_6 en_7 en_8 en_9 en_10 en_11 en_12 en_13 en_14 view_outp view_outn vrefp vrefm vcm vdd vss view_feedback_dac
.model view_feedback_dac feedback_dac

vvdd vdd 0 {vdd}
vvss vss 0 0
vrefp vrefp 0 1.65
vrefm vrefm 0 0.15
vvcm vcm 0 0.9
voutp outp 0 0.9
voutn outn 0 0.9
vview_outp view_outp 0 0.9
vview_outn view_outn 0 0.9

vd_0 d_0 0 {vdd}
vd_1 d_1 0 {vdd}
vd_2 d_2 0 {vdd}
vd_3 d_3 0 {vdd}
vd_4 d_4 0 {vdd}
vd_5 d_5 0 {vdd}
vd_6 d_6 0 {vdd}
vd_7 d_7 0 {vdd}
vd_8 d_8 0 {vdd}
vd_9 d_9 0 0
vd_10 d_10 0 0
vd_11 d_11 0 0
vd_12 d_12 0 0
vd_13 d_13 0 0
vd_14 d_14 0 0

ven_0 en_0 0 {vdd}
ven_1 en_1 0 {vdd}
ven_2 en_2 0 {vdd}
ven_3 en_3 0 {vdd}
ven_4 en_4 0 {vdd}
ven_5 en_5 0 {vdd}
ven_6 en_6 0 {vdd}
ven_7 en_7 0 {vdd}
ven_8 en_8 0 {vdd}
ven_9 en_9 0 {vdd}
ven_10 en_10 0 {vdd}
ven_11 en_11 0 {vdd}
ven_12 en_12 0 {vdd}
ven_13 en_13 0 {vdd}
ven_14 en_14 0 {vdd}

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
