`include "constants.vams"
`include "disciplines.vams"

// {{ cell }}, written by sielay.build from {{ source }}; do not edit
// rp and rm as in the resistor array's view: {{ stripes }} res_xhigh_po stripes {{ width | um }} um wide each, the body
// and the two heads of the kit's typical model, the heads with their temperature coefficients.
// Each steering switch is {{ steering_fingers }} {{ steering_device }} fingers of {{ steering_w | um }} um by {{ steering_l | um }} um, each dump switch one
// {{ dump_device }} of {{ dump_w | um }} um by {{ dump_l | um }} um, at the characterisation run's on-resistance at tt ({{ origin }}).
// The gate drive is the NAND2 logic as a threshold at half the supply.
module {{ cell }}(d, en, outp, outn, vrefp, vrefm, vcm, vdd, vss);
    input d, en, vrefp, vrefm, vcm;
    output outp, outn;
    inout vdd, vss;
    electrical d, en, outp, outn, vrefp, vrefm, vcm, vdd, vss;
    electrical np, nm;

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
        enabled = V(en, vss) > half;
        high = enabled * (V(d, vss) > half);
        low = enabled - high;

        I(vrefp, np) <+ V(vrefp, np) / (body_{{ units[0].name }} + heads_{{ units[0].name }} * head);
        I(vrefm, nm) <+ V(vrefm, nm) / (body_{{ units[1].name }} + heads_{{ units[1].name }} * head);

        I(np, outp) <+ high * V(np, outp) / rsw;
        I(nm, outn) <+ high * V(nm, outn) / rsw;
        I(np, outn) <+ low * V(np, outn) / rsw;
        I(nm, outp) <+ low * V(nm, outp) / rsw;

        I(np, vcm) <+ (1 - enabled) * V(np, vcm) / rdump;
        I(nm, vcm) <+ (1 - enabled) * V(nm, vcm) / rdump;
    end
endmodule
