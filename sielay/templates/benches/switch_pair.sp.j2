{{ cell }} on-resistance match of the two switches, both on, {{ drop | number }} V across each
* written by sielay.build from {{ source }}; do not edit
xdut s d1 d2 g1 g2 body {{ cell }}

vvdd vdd 0 {vdd}
{% if polarity == "p" %}
vbody body vdd 0
vg1 g1 0 0
vg2 g2 0 0
{% else %}
vbody body 0 0
vg1 g1 0 {vdd}
vg2 g2 0 {vdd}
{% endif %}
vs s 0 {{ source_v | number }}
vd1 d1 0 {{ (source_v - drop) | number }}
vd2 d2 0 {{ (source_v - drop) | number }}

.control
op
let ron1 = {{ drop | number }} / abs(i(vd1))
let ron2 = {{ drop | number }} / abs(i(vd2))
let mismatch = 100 * abs(ron1 / ron2 - 1)
echo "ron1_ohm = $&ron1"
echo "ron2_ohm = $&ron2"
echo "ron_mismatch_pct = $&mismatch"
.endc
.end
