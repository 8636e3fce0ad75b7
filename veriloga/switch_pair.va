`include "disciplines.vams"

module switch_pair(s, d1, d2, g1, g2, vdd);
    input g1, g2;
    inout s, d1, d2, vdd;
    electrical s, d1, d2, g1, g2, vdd;

    // 11 um pfet_01v8_lvt at tt, 0.9 V on both sides
    parameter real rsw = 1349 from (0:inf);

    real on1, on2;

    analog begin
        on1 = V(g1) < V(vdd) / 2;
        on2 = V(g2) < V(vdd) / 2;

        I(s, d1) <+ on1 * V(s, d1) / rsw;
        I(s, d2) <+ on2 * V(s, d2) / rsw;
    end
endmodule
