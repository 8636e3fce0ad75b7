`include "constants.vams"
`include "disciplines.vams"

// feedback_dac, written by sielay.build from specs/feedback_dac.yaml; do not edit
// 15 elements, each as the element's view: its two units of 2 res_xhigh_po stripes 0.69 um wide at
// the kit's typical model (body and two heads, the heads with their temperature coefficients), the
// steering switches of 2 pfet_01v8_lvt fingers of 7 um by 0.35 um and the dump switches of one
// pfet_01v8_lvt of 2 um by 0.35 um at the characterisation run's on-resistance at tt (switch_ron.csv).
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

module feedback_dac(
    d_0, d_1, d_2, d_3, d_4, d_5, d_6, d_7, d_8, d_9, d_10, d_11, d_12, d_13, d_14,
    en_0, en_1, en_2, en_3, en_4, en_5, en_6, en_7, en_8, en_9, en_10, en_11, en_12, en_13, en_14,
    outp, outn, vrefp, vrefm, vcm, vdd, vss
);
    input d_0, d_1, d_2, d_3, d_4, d_5, d_6, d_7, d_8, d_9, d_10, d_11, d_12, d_13, d_14;
    input en_0, en_1, en_2, en_3, en_4, en_5, en_6, en_7, en_8, en_9, en_10, en_11, en_12, en_13, en_14;
    input vrefp, vrefm, vcm;
    output outp, outn;
    inout vdd, vss;
    electrical d_0, d_1, d_2, d_3, d_4, d_5, d_6, d_7, d_8, d_9, d_10, d_11, d_12, d_13, d_14;
    electrical en_0, en_1, en_2, en_3, en_4, en_5, en_6, en_7, en_8, en_9, en_10, en_11, en_12, en_13, en_14;
    electrical outp, outn, vrefp, vrefm, vcm, vdd, vss;
    electrical np_0, np_1, np_2, np_3, np_4, np_5, np_6, np_7, np_8, np_9, np_10, np_11, np_12, np_13, np_14;
    electrical nm_0, nm_1, nm_2, nm_3, nm_4, nm_5, nm_6, nm_7, nm_8, nm_9, nm_10, nm_11, nm_12, nm_13, nm_14;

    parameter real head_tc1 = -0.00043;
    parameter real head_tc2 = -1.3e-05;
    parameter real head_tnom = 25;
    parameter real body_rp_0 = 3198365 from (0:inf);
    parameter real heads_rp_0 = 368.2975 from [0:inf);
    parameter real body_rm_0 = 3198365 from (0:inf);
    parameter real heads_rm_0 = 368.2975 from [0:inf);
    parameter real body_rp_1 = 3198365 from (0:inf);
    parameter real heads_rp_1 = 368.2975 from [0:inf);
    parameter real body_rm_1 = 3198365 from (0:inf);
    parameter real heads_rm_1 = 368.2975 from [0:inf);
    parameter real body_rp_2 = 3198365 from (0:inf);
    parameter real heads_rp_2 = 368.2975 from [0:inf);
    parameter real body_rm_2 = 3198365 from (0:inf);
    parameter real heads_rm_2 = 368.2975 from [0:inf);
    parameter real body_rp_3 = 3198365 from (0:inf);
    parameter real heads_rp_3 = 368.2975 from [0:inf);
    parameter real body_rm_3 = 3198365 from (0:inf);
    parameter real heads_rm_3 = 368.2975 from [0:inf);
    parameter real body_rp_4 = 3198365 from (0:inf);
    parameter real heads_rp_4 = 368.2975 from [0:inf);
    parameter real body_rm_4 = 3198365 from (0:inf);
    parameter real heads_rm_4 = 368.2975 from [0:inf);
    parameter real body_rp_5 = 3198365 from (0:inf);
    parameter real heads_rp_5 = 368.2975 from [0:inf);
    parameter real body_rm_5 = 3198365 from (0:inf);
    parameter real heads_rm_5 = 368.2975 from [0:inf);
    parameter real body_rp_6 = 3198365 from (0:inf);
    parameter real heads_rp_6 = 368.2975 from [0:inf);
    parameter real body_rm_6 = 3198365 from (0:inf);
    parameter real heads_rm_6 = 368.2975 from [0:inf);
    parameter real body_rp_7 = 3198365 from (0:inf);
    parameter real heads_rp_7 = 368.2975 from [0:inf);
    parameter real body_rm_7 = 3198365 from (0:inf);
    parameter real heads_rm_7 = 368.2975 from [0:inf);
    parameter real body_rp_8 = 3198365 from (0:inf);
    parameter real heads_rp_8 = 368.2975 from [0:inf);
    parameter real body_rm_8 = 3198365 from (0:inf);
    parameter real heads_rm_8 = 368.2975 from [0:inf);
    parameter real body_rp_9 = 3198365 from (0:inf);
    parameter real heads_rp_9 = 368.2975 from [0:inf);
    parameter real body_rm_9 = 3198365 from (0:inf);
    parameter real heads_rm_9 = 368.2975 from [0:inf);
    parameter real body_rp_10 = 3198365 from (0:inf);
    parameter real heads_rp_10 = 368.2975 from [0:inf);
    parameter real body_rm_10 = 3198365 from (0:inf);
    parameter real heads_rm_10 = 368.2975 from [0:inf);
    parameter real body_rp_11 = 3198365 from (0:inf);
    parameter real heads_rp_11 = 368.2975 from [0:inf);
    parameter real body_rm_11 = 3198365 from (0:inf);
    parameter real heads_rm_11 = 368.2975 from [0:inf);
    parameter real body_rp_12 = 3198365 from (0:inf);
    parameter real heads_rp_12 = 368.2975 from [0:inf);
    parameter real body_rm_12 = 3198365 from (0:inf);
    parameter real heads_rm_12 = 368.2975 from [0:inf);
    parameter real body_rp_13 = 3198365 from (0:inf);
    parameter real heads_rp_13 = 368.2975 from [0:inf);
    parameter real body_rm_13 = 3198365 from (0:inf);
    parameter real heads_rm_13 = 368.2975 from [0:inf);
    parameter real body_rp_14 = 3198365 from (0:inf);
    parameter real heads_rp_14 = 368.2975 from [0:inf);
    parameter real body_rm_14 = 3198365 from (0:inf);
    parameter real heads_rm_14 = 368.2975 from [0:inf);
    parameter real rsw = 1039.015 from (0:inf);
    parameter real rdump = 7837.22 from (0:inf);

    real dt, head, half, enabled, high, low;

    analog begin
        dt = $temperature - (head_tnom + `P_CELSIUS0);
        head = 1 + head_tc1 * dt + head_tc2 * dt * dt;
        half = V(vdd, vss) / 2;

        `ELEMENT(d_0, en_0, np_0, nm_0, (body_rp_0 + heads_rp_0 * head), (body_rm_0 + heads_rm_0 * head))
        `ELEMENT(d_1, en_1, np_1, nm_1, (body_rp_1 + heads_rp_1 * head), (body_rm_1 + heads_rm_1 * head))
        `ELEMENT(d_2, en_2, np_2, nm_2, (body_rp_2 + heads_rp_2 * head), (body_rm_2 + heads_rm_2 * head))
        `ELEMENT(d_3, en_3, np_3, nm_3, (body_rp_3 + heads_rp_3 * head), (body_rm_3 + heads_rm_3 * head))
        `ELEMENT(d_4, en_4, np_4, nm_4, (body_rp_4 + heads_rp_4 * head), (body_rm_4 + heads_rm_4 * head))
        `ELEMENT(d_5, en_5, np_5, nm_5, (body_rp_5 + heads_rp_5 * head), (body_rm_5 + heads_rm_5 * head))
        `ELEMENT(d_6, en_6, np_6, nm_6, (body_rp_6 + heads_rp_6 * head), (body_rm_6 + heads_rm_6 * head))
        `ELEMENT(d_7, en_7, np_7, nm_7, (body_rp_7 + heads_rp_7 * head), (body_rm_7 + heads_rm_7 * head))
        `ELEMENT(d_8, en_8, np_8, nm_8, (body_rp_8 + heads_rp_8 * head), (body_rm_8 + heads_rm_8 * head))
        `ELEMENT(d_9, en_9, np_9, nm_9, (body_rp_9 + heads_rp_9 * head), (body_rm_9 + heads_rm_9 * head))
        `ELEMENT(d_10, en_10, np_10, nm_10, (body_rp_10 + heads_rp_10 * head), (body_rm_10 + heads_rm_10 * head))
        `ELEMENT(d_11, en_11, np_11, nm_11, (body_rp_11 + heads_rp_11 * head), (body_rm_11 + heads_rm_11 * head))
        `ELEMENT(d_12, en_12, np_12, nm_12, (body_rp_12 + heads_rp_12 * head), (body_rm_12 + heads_rm_12 * head))
        `ELEMENT(d_13, en_13, np_13, nm_13, (body_rp_13 + heads_rp_13 * head), (body_rm_13 + heads_rm_13 * head))
        `ELEMENT(d_14, en_14, np_14, nm_14, (body_rp_14 + heads_rp_14 * head), (body_rm_14 + heads_rm_14 * head))
    end
endmodule
