`include "disciplines.vams"

module dac_element(d, en, outp, outn, vrefp, vrefm, vcm, vdd, vss);
    input d, en, vrefp, vrefm, vcm;
    output outp, outn;
    inout vdd, vss;
    electrical d, en, outp, outn, vrefp, vrefm, vcm, vdd, vss;
    electrical np, nm;

    // unit resistors
    parameter real rp = 3.1987e6 from (0:inf);
    parameter real rm = 3.1987e6 from (0:inf);

    // steering switch of 14 um pfet_01v8_lvt at tt
    // the dump switches take the same value, because their resistance does not reach outp or outn
    parameter real rsw = 1.04e3 from (0:inf);

    real half, enabled, high, low;

    analog begin
        half = V(vdd, vss) / 2;
        enabled = V(en, vss) > half;
        high = enabled * (V(d, vss) > half);
        low = enabled - high;

        I(vrefp, np) <+ V(vrefp, np) / rp;
        I(vrefm, nm) <+ V(vrefm, nm) / rm;

        I(np, outp) <+ high * V(np, outp) / rsw;
        I(nm, outn) <+ high * V(nm, outn) / rsw;
        I(np, outn) <+ low * V(np, outn) / rsw;
        I(nm, outp) <+ low * V(nm, outp) / rsw;

        I(np, vcm) <+ (1 - enabled) * V(np, vcm) / rsw;
        I(nm, vcm) <+ (1 - enabled) * V(nm, vcm) / rsw;
    end
endmodule
