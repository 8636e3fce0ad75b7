`include "disciplines.vams"

// one unit element, as in dac_element.va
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
    I(inner_p, vcm) <+ (1 - enabled) * V(inner_p, vcm) / rsw; \
    I(inner_m, vcm) <+ (1 - enabled) * V(inner_m, vcm) / rsw;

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

    // unit resistors
    parameter real rp_0 = 3.1987e6 from (0:inf);
    parameter real rp_1 = 3.1987e6 from (0:inf);
    parameter real rp_2 = 3.1987e6 from (0:inf);
    parameter real rp_3 = 3.1987e6 from (0:inf);
    parameter real rp_4 = 3.1987e6 from (0:inf);
    parameter real rp_5 = 3.1987e6 from (0:inf);
    parameter real rp_6 = 3.1987e6 from (0:inf);
    parameter real rp_7 = 3.1987e6 from (0:inf);
    parameter real rp_8 = 3.1987e6 from (0:inf);
    parameter real rp_9 = 3.1987e6 from (0:inf);
    parameter real rp_10 = 3.1987e6 from (0:inf);
    parameter real rp_11 = 3.1987e6 from (0:inf);
    parameter real rp_12 = 3.1987e6 from (0:inf);
    parameter real rp_13 = 3.1987e6 from (0:inf);
    parameter real rp_14 = 3.1987e6 from (0:inf);
    parameter real rm_0 = 3.1987e6 from (0:inf);
    parameter real rm_1 = 3.1987e6 from (0:inf);
    parameter real rm_2 = 3.1987e6 from (0:inf);
    parameter real rm_3 = 3.1987e6 from (0:inf);
    parameter real rm_4 = 3.1987e6 from (0:inf);
    parameter real rm_5 = 3.1987e6 from (0:inf);
    parameter real rm_6 = 3.1987e6 from (0:inf);
    parameter real rm_7 = 3.1987e6 from (0:inf);
    parameter real rm_8 = 3.1987e6 from (0:inf);
    parameter real rm_9 = 3.1987e6 from (0:inf);
    parameter real rm_10 = 3.1987e6 from (0:inf);
    parameter real rm_11 = 3.1987e6 from (0:inf);
    parameter real rm_12 = 3.1987e6 from (0:inf);
    parameter real rm_13 = 3.1987e6 from (0:inf);
    parameter real rm_14 = 3.1987e6 from (0:inf);

    // steering switch of 14 um pfet_01v8_lvt at tt
    // the dump switches take the same value, because their resistance does not reach outp or outn
    parameter real rsw = 1.04e3 from (0:inf);

    real half, enabled, high, low;

    analog begin
        half = V(vdd, vss) / 2;

        `ELEMENT(d_0, en_0, np_0, nm_0, rp_0, rm_0)
        `ELEMENT(d_1, en_1, np_1, nm_1, rp_1, rm_1)
        `ELEMENT(d_2, en_2, np_2, nm_2, rp_2, rm_2)
        `ELEMENT(d_3, en_3, np_3, nm_3, rp_3, rm_3)
        `ELEMENT(d_4, en_4, np_4, nm_4, rp_4, rm_4)
        `ELEMENT(d_5, en_5, np_5, nm_5, rp_5, rm_5)
        `ELEMENT(d_6, en_6, np_6, nm_6, rp_6, rm_6)
        `ELEMENT(d_7, en_7, np_7, nm_7, rp_7, rm_7)
        `ELEMENT(d_8, en_8, np_8, nm_8, rp_8, rm_8)
        `ELEMENT(d_9, en_9, np_9, nm_9, rp_9, rm_9)
        `ELEMENT(d_10, en_10, np_10, nm_10, rp_10, rm_10)
        `ELEMENT(d_11, en_11, np_11, nm_11, rp_11, rm_11)
        `ELEMENT(d_12, en_12, np_12, nm_12, rp_12, rm_12)
        `ELEMENT(d_13, en_13, np_13, nm_13, rp_13, rm_13)
        `ELEMENT(d_14, en_14, np_14, nm_14, rp_14, rm_14)
    end
endmodule
