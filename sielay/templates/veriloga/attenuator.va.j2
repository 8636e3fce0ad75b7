`include "constants.vams"
`include "disciplines.vams"

// {{ cell }}, written by sielay.build from {{ source }}; do not edit
// each side's string as its units of {{ stripes }} res_xhigh_po stripes {{ width | um }} um wide at the kit's typical model
// (body and two heads, the heads with their temperature coefficients) up to the selected tap, in series with
// the tap switch: {{ base }} base fingers and the trim word's fingers of {{ device }}, {{ finger_w | um }} um by {{ l | um }} um,
// at the characterisation run's on-resistance at tt ({{ origin }}); step words above {{ steps }} select no tap
{% if trim_source %}
// the trim word of each step is fixed by the trim table {{ trim_source }}, and the trim inputs are not read
{% endif %}
module {{ cell }}(
    {{ ports | join(", ") }}
);
    input inp, inn, {{ (step_nets + trim_nets) | join(", ") }};
    output outp, outn;
    inout vdd, vss;
    electrical {{ ports | join(", ") }};

    parameter real head_tc1 = {{ head_tc1 | number }};
    parameter real head_tc2 = {{ head_tc2 | number }};
    parameter real head_tnom = {{ head_tnom | number }};
{% for pin, out, units in sides %}
{% for unit in units %}
    parameter real body_{{ unit.name }} = {{ unit.body | positive }} from (0:inf);
    parameter real heads_{{ unit.name }} = {{ unit.heads | positive }} from [0:inf);
{% endfor %}
{% endfor %}
    parameter real finger = {{ ron | positive }} from (0:inf);
    parameter real base = {{ base }} from (0:inf);
{% for value in fixed %}
    parameter real word_{{ loop.index0 }} = {{ value }} from [-1:inf);
{% endfor %}

    real dt, head, half, code, word, selected, rswitch;
{% for pin, out, units in sides %}
    real r_{{ pin }};
{% endfor %}

    analog begin
        dt = $temperature - (head_tnom + `P_CELSIUS0);
        head = 1 + head_tc1 * dt + head_tc2 * dt * dt;
        half = V(vdd, vss) / 2;
        code = {% for net in step_nets %}{% if not loop.first %} + {% endif %}{{ 2 ** loop.index0 }} * (V({{ net }}, vss) > half){% endfor %};
        word = {% for net in trim_nets %}{% if not loop.first %} + {% endif %}{{ 2 ** loop.index0 }} * (V({{ net }}, vss) > half){% endfor %};
        selected = code < {{ steps + 1 }};
{% for value in fixed %}
        if (code == {{ loop.index0 }} && word_{{ loop.index0 }} >= 0)
            word = word_{{ loop.index0 }};
{% endfor %}
        rswitch = finger / (base + word);

{% for pin, out, units in sides %}
        r_{{ pin }} = rswitch;
{% for unit in units %}
        if (code >= {{ loop.index0 }})
            r_{{ pin }} = r_{{ pin }} + body_{{ unit.name }} + heads_{{ unit.name }} * head;
{% endfor %}
        I({{ pin }}, {{ out }}) <+ selected * V({{ pin }}, {{ out }}) / r_{{ pin }};

{% endfor %}
    end
endmodule
