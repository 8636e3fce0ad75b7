{{ cell }} capacitor ratio: each group's top plate driven in its own copy, every other port grounded
* written by sielay.build from {{ source }}; do not edit
* expected ratio {{ groups[1].name }} over {{ groups[0].name }}: {{ groups[1].units }} over {{ groups[0].units }} units
{% for group in groups %}
x{{ group.name }} {{ group.nodes | join(" ") }} {{ cell }}
{% endfor %}

{% for group in groups %}
v{{ group.name }} drive_{{ group.name }} 0 0 ac 1
{% endfor %}

.control
ac lin 1 {{ frequency | number }} {{ frequency | number }}
{% for group in groups %}
let c_{{ group.name }} = -imag(i(v{{ group.name }})) / (2 * pi * {{ frequency | number }}) * 1e15
echo "c_{{ group.name }}_ff = $&c_{{ group.name }}"
{% endfor %}
let ratio_error = 100 * abs((c_{{ groups[1].name }} / c_{{ groups[0].name }}) / {{ (groups[1].units / groups[0].units) | positive }} - 1)
echo "ratio_error_pct = $&ratio_error"
.endc
.end
