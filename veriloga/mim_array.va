`include "disciplines.vams"

module mim_array(ta, ba, tb, bb, vss);
    inout ta, ba, tb, bb, vss;
    electrical ta, ba, tb, bb, vss;

    // kit value of four 10 um cap_mim_m3_1 units, which extraction reads 8.5 % higher because Magic also counts metal4 over each top plate
    parameter real ca = 824.2e-15 from (0:inf);
    parameter real cb = 824.2e-15 from (0:inf);

    analog begin
        I(ta, ba) <+ ca * ddt(V(ta, ba));
        I(tb, bb) <+ cb * ddt(V(tb, bb));
    end
endmodule
