`include "constants.vams"
`include "disciplines.vams"

// {{ cell }}, written by sielay.build from {{ source }}; do not edit
// {{ unit_count }} unit and {{ group_count }} group devices of {{ device }}, each the Gummel-Poon DC equations of the kit's
// typical model card with the base-collector junction at 0 V, as ngspice evaluates them: the
// collector current over qb (reverse Early voltage and knee current) to the collector, the base
// current over bf and the recombination current ise to the base. The saturation-current ratio of
// the two emitters is the tile's count of devices; the series resistances are not in this view.
module {{ cell }}({{ unit_emitter }}, {{ group_emitter }}, {{ base }}, {{ collector }});
    inout {{ unit_emitter }}, {{ group_emitter }}, {{ base }}, {{ collector }};
    electrical {{ unit_emitter }}, {{ group_emitter }}, {{ base }}, {{ collector }};

    parameter real unit_count = {{ unit_count }} from (0:inf);
    parameter real group_count = {{ group_count }} from (0:inf);
{% for name, value in card %}
    parameter real {{ name }} = {{ value | number }};
{% endfor %}

    real vt, t, ratio, dt, factlog, sat, leak, beta, knee, emission, v, forward, q1, qb;

    analog begin
        vt = $vt;
        t = $temperature;
        ratio = t / (tref + `P_CELSIUS0);
        dt = t - (tref + `P_CELSIUS0);
        factlog = (ratio - 1) * eg / vt + xti * ln(ratio);
        sat = is * exp(factlog);
        beta = bf * pow(ratio, xtb);
        leak = ise * exp(factlog / ne) / pow(ratio, xtb);
        knee = ikf * (1 + tikf1 * dt);
        emission = nf * (1 + tnf1 * dt + tnf2 * dt * dt);
{% for emitter, count in (unit_emitter, "unit_count"), (group_emitter, "group_count") %}

        // {{ count }}: collector current over qb to the collector, base current to the base
        v = V({{ emitter }}, {{ base }});
        forward = sat * (limexp(v / (emission * vt)) - 1);
        q1 = 1 / (1 - v / var);
        qb = q1 * (1 + pow(max(0, 1 + 4 * forward / knee), nkf)) / 2;
        I({{ emitter }}, {{ collector }}) <+ {{ count }} * forward / qb;
        I({{ emitter }}, {{ base }}) <+ {{ count }} * (forward / beta + leak * (limexp(v / (ne * vt)) - 1));
{% endfor %}
    end
endmodule
