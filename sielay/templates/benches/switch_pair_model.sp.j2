{{ cell }} verilog-a view against the cell: on-resistance of the first switch
* written by sielay.build from {{ source }}; do not edit
* the point: the characterisation's own, source at {{ source_v | number }} V and {{ drop | number }} V across the switch, gate fully on
xdut s d1 d2 g1 g2 body {{ cell }}
nview view_s view_d1 view_d2 g1 g2 body view_{{ cell }}
.model view_{{ cell }} {{ cell }}

vvdd vdd 0 {vdd}
{% if polarity == "p" %}
vbody body vdd 0
vg1 g1 0 0
vg2 g2 0 {vdd}
{% else %}
vbody body 0 0
vg1 g1 0 {vdd}
vg2 g2 0 0
{% endif %}
vs s 0 {{ source_v | number }}
vd1 d1 0 {{ (source_v - drop) | number }}
vd2 d2 0 {{ (source_v - drop) | number }}
vview_s view_s 0 {{ source_v | number }}
vview_d1 view_d1 0 {{ (source_v - drop) | number }}
vview_d2 view_d2 0 {{ (source_v - drop) | number }}

.control
op
let dut = {{ drop | number }} / abs(i(vd1))
let model = {{ drop | number }} / abs(i(vview_d1))
let error = 100 * abs(model / dut - 1)
echo "dut_ohm = $&dut"
echo "model_ohm = $&model"
echo "model_error_pct = $&error"
.endc
.end
