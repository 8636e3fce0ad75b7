{{ cell }} resistor ratio: each port {{ drop | number }} V above {{ reference }} in its own copy, the other ports open
* written by sielay.build from {{ source }}; do not edit
* expected resistance to {{ reference }} from the kit's typical model at {{ temp | number }} C:{% for port in driven %} {{ port.name }} {{ port.expected | positive }} ohm{% if not loop.last %},{% endif %}{% endfor %}

{% for port in driven %}
x{{ port.name }} {{ port.nodes | join(" ") }} {{ cell }}
{% endfor %}

vss vss 0 0
vref ref 0 {{ vref | number }}
{% for port in driven %}
v{{ port.name }} drive_{{ port.name }} 0 {{ (vref + drop) | number }}
{% endfor %}

.control
op
{% for port in driven %}
let r_{{ port.name }} = {{ drop | number }} / (-i(v{{ port.name }}))
echo "r_{{ port.name }}_ohm = $&r_{{ port.name }}"
{% endfor %}
{% if driven | length > 1 %}
* ratio error: each port's resistance over the first port's, against the expected ratio
let ratio_error = 0
{% for port in driven[1:] %}
let error_{{ port.name }} = 100 * abs((r_{{ port.name }} / r_{{ driven[0].name }}) / {{ (port.expected / driven[0].expected) | positive }} - 1)
if error_{{ port.name }} > ratio_error
  let ratio_error = error_{{ port.name }}
end
{% endfor %}
echo "ratio_error_pct = $&ratio_error"
{% endif %}
.endc
.end
