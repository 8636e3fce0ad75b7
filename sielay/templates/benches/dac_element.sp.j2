{{ cell }} outputs at the virtual grounds, data high and enabled, against the verilog-a view
* written by sielay.build from {{ source }}; do not edit
* the point: both outputs at {{ vcm | number }} V, the references {{ vrefp | number }} V and {{ vrefm | number }} V, as in the modulator
xdut d en outp outn vrefp vrefm vcm vdd vss {{ cell }}
nview d en view_outp view_outn vrefp vrefm vcm vdd vss view_{{ cell }}
.model view_{{ cell }} {{ cell }}

vvdd vdd 0 {vdd}
vvss vss 0 0
vrefp vrefp 0 {{ vrefp | number }}
vrefm vrefm 0 {{ vrefm | number }}
vvcm vcm 0 {{ vcm | number }}
voutp outp 0 {{ vcm | number }}
voutn outn 0 {{ vcm | number }}
vview_outp view_outp 0 {{ vcm | number }}
vview_outn view_outn 0 {{ vcm | number }}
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
