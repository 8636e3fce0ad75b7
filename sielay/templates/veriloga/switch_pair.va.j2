`include "disciplines.vams"

// {{ cell }}, written by sielay.build from {{ source }}; do not edit
// two switches of {{ fingers }} {{ device }} fingers, each {{ finger_w | um }} um by {{ l | um }} um; the on-resistance of one
// finger is the characterisation run's at tt, {{ vdd | number }} V and {{ temp | number }} C with the source at {{ source_v | number }} V ({{ origin }})
module {{ cell }}(s, d1, d2, g1, g2, vdd);
    input g1, g2;
    inout s, d1, d2, vdd;
    electrical s, d1, d2, g1, g2, vdd;

    parameter real rsw = {{ rsw | positive }} from (0:inf);
{% if polarity == "n" %}
    // the body port of an nfet pair is at ground, so the gate is judged against half the typical supply
    parameter real vlogic = {{ vlogic | positive }} from (0:inf);
{% endif %}

    real on1, on2;

    analog begin
{% if polarity == "p" %}
        on1 = V(g1) < V(vdd) / 2;
        on2 = V(g2) < V(vdd) / 2;
{% else %}
        on1 = V(g1, vdd) > vlogic;
        on2 = V(g2, vdd) > vlogic;
{% endif %}

        I(s, d1) <+ on1 * V(s, d1) / rsw;
        I(s, d2) <+ on2 * V(s, d2) / rsw;
    end
endmodule
