{{ cell }} output currents at step {{ step }}, trim word {{ word }}, against the verilog-a view
* written by sielay.build from {{ source }}; do not edit
* the point: {{ drive * 2 }} V differential at the inputs around the {{ vcm }} V virtual grounds
{% if trim_source %}
* the trim word is the trim table's for step {{ step }}, {{ trim_source }}
{% endif %}
xdut {{ ports | join(" ") }} {{ cell }}
nview {{ view_ports | join(" ") }} view_{{ cell }}
.model view_{{ cell }} {{ cell }}

vvdd vdd 0 {vdd}
vvss vss 0 0
vinp inp 0 {{ (vcm + drive) | number }}
vinn inn 0 {{ (vcm - drive) | number }}
voutp outp 0 {{ vcm | number }}
voutn outn 0 {{ vcm | number }}
vview_outp view_outp 0 {{ vcm | number }}
vview_outn view_outn 0 {{ vcm | number }}

{% for net, high in levels %}
v{{ net }} {{ net }} 0 {% if high %}{vdd}{% else %}0{% endif %}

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
