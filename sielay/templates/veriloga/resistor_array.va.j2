`include "constants.vams"
`include "disciplines.vams"

// {{ cell }}, written by sielay.build from {{ source }}; do not edit
// {{ units | length }} units of {{ stripes }} res_xhigh_po stripes {{ width | um }} um wide, at the kit's typical model: each stripe
// is its body, the sheet resistance over the effective length and width, and two heads, the end
// resistance at this width. The heads follow the kit's reshead temperature coefficients. The body's
// resbody coefficients are not applied, as ngspice 45 leaves them out for the kit's voltage-dependent
// body; the voltage coefficients and the substrate capacitance are not in this view.
module {{ cell }}({{ ports | join(", ") }});
    inout {{ ports | join(", ") }};
    electrical {{ ports | join(", ") }};
{% if inner %}
    electrical {{ inner | join(", ") }};
{% endif %}

    parameter real head_tc1 = {{ head_tc1 | number }};
    parameter real head_tc2 = {{ head_tc2 | number }};
    parameter real head_tnom = {{ head_tnom | number }};
{% for unit in units %}
    parameter real body_{{ unit.name }} = {{ unit.body | positive }} from (0:inf);
    parameter real heads_{{ unit.name }} = {{ unit.heads | positive }} from [0:inf);
{% endfor %}

    real dt, head;

    analog begin
        dt = $temperature - (head_tnom + `P_CELSIUS0);
        head = 1 + head_tc1 * dt + head_tc2 * dt * dt;
{% for unit in units %}
        I({{ unit.nets[0] }}, {{ unit.nets[1] }}) <+ V({{ unit.nets[0] }}, {{ unit.nets[1] }}) / (body_{{ unit.name }} + heads_{{ unit.name }} * head);
{% endfor %}
    end
endmodule
