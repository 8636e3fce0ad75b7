`include "disciplines.vams"

// switch_pair, written by sielay.build from specs/switch_pair.yaml; do not edit
// two switches of 2 pfet_01v8_lvt fingers, each 5.5 um by 0.35 um; the on-resistance of one
// finger is the characterisation run's at tt, 1.8 V and 27 C with the source at 0.9 V (switch_ron.csv)
module switch_pair(s, d1, d2, g1, g2, vdd);
    input g1, g2;
    inout s, d1, d2, vdd;
    electrical s, d1, d2, g1, g2, vdd;

    parameter real rsw = 1348.725 from (0:inf);

    real on1, on2;

    analog begin
        on1 = V(g1) < V(vdd) / 2;
        on2 = V(g2) < V(vdd) / 2;

        I(s, d1) <+ on1 * V(s, d1) / rsw;
        I(s, d2) <+ on2 * V(s, d2) / rsw;
    end
endmodule
