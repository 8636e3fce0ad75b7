`include "disciplines.vams"

// {{ cell }}, written by sielay.build from {{ source }} and its layout; do not edit
// each group is its units of cap_mim_m3_1 at {{ w | um }} x {{ l | um }} um, at the kit's typical model: the area
// coefficient {{ ca | number }} F/um^2 times each side grown by {{ dw | number }} um, which is the area and
// perimeter part together
// the wiring between each pair of ports is computed by sielay.wiring from the drawn shapes with the kit's nominal
// Magic cap rules, less the {{ unit_plate | number }} F that those rules add across each unit's own plate
module {{ cell }}({{ ports | join(", ") }});
    inout {{ ports | join(", ") }};
    electrical {{ ports | join(", ") }};

{% for group in groups %}
    // group {{ group.name }}, {{ group.units }} units
    parameter real c_{{ group.name }} = {{ group.c | positive }} from (0:inf);
{% endfor %}
    // wiring
{% for wire in wires %}
    parameter real cw_{{ wire.one }}_{{ wire.other }} = {{ wire.c | positive }} from (0:inf);
{% endfor %}

    analog begin
{% for group in groups %}
        I({{ group.top }}, {{ group.bottom }}) <+ c_{{ group.name }} * ddt(V({{ group.top }}, {{ group.bottom }}));
{% endfor %}
{% for wire in wires %}
        I({{ wire.one }}, {{ wire.other }}) <+ cw_{{ wire.one }}_{{ wire.other }} * ddt(V({{ wire.one }}, {{ wire.other }}));
{% endfor %}
    end
endmodule
