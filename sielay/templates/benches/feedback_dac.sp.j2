{{ cell }} outputs at the virtual grounds at code {{ code }}, every element enabled, against the verilog-a view
* written by sielay.build from {{ source }}; do not edit
* the point: code {{ code }} of {{ elements }}, so that {{ code }} elements steer to outp and the rest to outn and the
* differential current is {{ 2 * code - elements }} element currents, every switch conducting
xdut {{ ports | join(" ") }} {{ cell }}
nview {{ view_ports | join(" ") }} view_{{ cell }}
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

{% for k in range(elements) %}
vd_{{ k }} d_{{ k }} 0 {% if k < code %}{vdd}{% else %}0{% endif %}

{% endfor %}

{% for k in range(elements) %}
ven_{{ k }} en_{{ k }} 0 {vdd}
{% endfor %}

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
