`include "constants.vams"
`include "disciplines.vams"

// {{ cell }}, written by sielay.build from {{ source }}; do not edit
// {{ elements }} elements, each as the element's view: its two units of {{ stripes }} res_xhigh_po stripes {{ width | um }} um wide at
// the kit's typical model (body and two heads, the heads with their temperature coefficients), the
// steering switches of {{ steering_fingers }} {{ steering_device }} fingers of {{ steering_w | um }} um by {{ steering_l | um }} um and the dump switches of one
// {{ dump_device }} of {{ dump_w | um }} um by {{ dump_l | um }} um at the characterisation run's on-resistance at tt ({{ origin }}).
`define ELEMENT(data, enable, inner_p, inner_m, res_p, res_m) \
    enabled = V(enable, vss) > half; \
    high = enabled * (V(data, vss) > half); \
    low = enabled - high; \
    I(vrefp, inner_p) <+ V(vrefp, inner_p) / res_p; \
    I(vrefm, inner_m) <+ V(vrefm, inner_m) / res_m; \
    I(inner_p, outp) <+ high * V(inner_p, outp) / rsw; \
    I(inner_m, outn) <+ high * V(inner_m, outn) / rsw; \
    I(inner_p, outn) <+ low * V(inner_p, outn) / rsw; \
    I(inner_m, outp) <+ low * V(inner_m, outp) / rsw; \
    I(inner_p, vcm) <+ (1 - enabled) * V(inner_p, vcm) / rdump; \
    I(inner_m, vcm) <+ (1 - enabled) * V(inner_m, vcm) / rdump;

module {{ cell }}(
    {{ data | join(", ") }},
    {{ enables | join(", ") }},
    outp, outn, vrefp, vrefm, vcm, vdd, vss
);
    input {{ data | join(", ") }};
    input {{ enables | join(", ") }};
    input vrefp, vrefm, vcm;
    output outp, outn;
    inout vdd, vss;
    electrical {{ data | join(", ") }};
    electrical {{ enables | join(", ") }};
    electrical outp, outn, vrefp, vrefm, vcm, vdd, vss;
    electrical {{ inner_p | join(", ") }};
    electrical {{ inner_m | join(", ") }};

    parameter real head_tc1 = {{ head_tc1 | number }};
    parameter real head_tc2 = {{ head_tc2 | number }};
    parameter real head_tnom = {{ head_tnom | number }};
{% for unit in units %}
    parameter real body_{{ unit.name }} = {{ unit.body | positive }} from (0:inf);
    parameter real heads_{{ unit.name }} = {{ unit.heads | positive }} from [0:inf);
{% endfor %}
    parameter real rsw = {{ rsw | positive }} from (0:inf);
    parameter real rdump = {{ rdump | positive }} from (0:inf);

    real dt, head, half, enabled, high, low;

    analog begin
        dt = $temperature - (head_tnom + `P_CELSIUS0);
        head = 1 + head_tc1 * dt + head_tc2 * dt * dt;
        half = V(vdd, vss) / 2;

{% for k in range(elements) %}
        `ELEMENT({{ data[k] }}, {{ enables[k] }}, {{ inner_p[k] }}, {{ inner_m[k] }}, (body_{{ plus[k] }} + heads_{{ plus[k] }} * head), (body_{{ minus[k] }} + heads_{{ minus[k] }} * head))
{% endfor %}
    end
endmodule
