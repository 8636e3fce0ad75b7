`include "constants.vams"
`include "disciplines.vams"

// dac_element, written by sielay.build from specs/dac_element.yaml; do not edit
// rp and rm as in the resistor array's view: 2 res_xhigh_po stripes 0.69 um wide each, the body
// and the two heads of the kit's typical model, the heads with their temperature coefficients.
// Each steering switch is 2 pfet_01v8_lvt fingers of 7 um by 0.35 um, each dump switch one
// pfet_01v8_lvt of 2 um by 0.35 um, at the characterisation run's on-resistance at tt (switch_ron.csv).
// The gate drive is the NAND2 logic as a threshold at half the supply.
module dac_element(d, en, outp, outn, vrefp, vrefm, vcm, vdd, vss);
    input d, en, vrefp, vrefm, vcm;
    output outp, outn;
    inout vdd, vss;
    electrical d, en, outp, outn, vrefp, vrefm, vcm, vdd, vss;
    electrical np, nm;

    parameter real head_tc1 = -0.00043;
    parameter real head_tc2 = -1.3e-05;
    parameter real head_tnom = 25;
    parameter real body_rp = 3198365 from (0:inf);
    parameter real heads_rp = 368.2975 from [0:inf);
    parameter real body_rm = 3198365 from (0:inf);
    parameter real heads_rm = 368.2975 from [0:inf);
    parameter real rsw = 1039.015 from (0:inf);
    parameter real rdump = 7837.22 from (0:inf);

    real dt, head, half, enabled, high, low;

    analog begin
        dt = $temperature - (head_tnom + `P_CELSIUS0);
        head = 1 + head_tc1 * dt + head_tc2 * dt * dt;
        half = V(vdd, vss) / 2;
        enabled = V(en, vss) > half;
        high = enabled * (V(d, vss) > half);
        low = enabled - high;

        I(vrefp, np) <+ V(vrefp, np) / (body_rp + heads_rp * head);
        I(vrefm, nm) <+ V(vrefm, nm) / (body_rm + heads_rm * head);

        I(np, outp) <+ high * V(np, outp) / rsw;
        I(nm, outn) <+ high * V(nm, outn) / rsw;
        I(np, outn) <+ low * V(np, outn) / rsw;
        I(nm, outp) <+ low * V(nm, outp) / rsw;

        I(np, vcm) <+ (1 - enabled) * V(np, vcm) / rdump;
        I(nm, vcm) <+ (1 - enabled) * V(nm, vcm) / rdump;
    end
endmodule
