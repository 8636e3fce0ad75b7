`include "disciplines.vams"

// mim_array, written by sielay.build from specs/mim_array.yaml and its layout; do not edit
// each group is its units of cap_mim_m3_1 at 10 x 10 um, at the kit's typical model: the area
// coefficient 2e-15 F/um^2 times each side grown by 0.15 um, which is the area and
// perimeter part together
// the wiring between each pair of ports is computed by sielay.wiring from the drawn shapes with the kit's nominal
// Magic cap rules, less the 9.487309e-15 F that those rules add across each unit's own plate
module mim_array(ta, ba, tb, bb, vss);
    inout ta, ba, tb, bb, vss;
    electrical ta, ba, tb, bb, vss;

    // group a, 4 units
    parameter real c_a = 8.2418e-13 from (0:inf);
    // group b, 4 units
    parameter real c_b = 8.2418e-13 from (0:inf);
    // wiring
    parameter real cw_ta_ba = 7.878769e-15 from (0:inf);
    parameter real cw_ta_tb = 9.87926e-15 from (0:inf);
    parameter real cw_ta_bb = 2.282684e-15 from (0:inf);
    parameter real cw_ta_vss = 1.223117e-14 from (0:inf);
    parameter real cw_ba_tb = 2.282684e-15 from (0:inf);
    parameter real cw_ba_bb = 1.368933e-14 from (0:inf);
    parameter real cw_ba_vss = 2.189669e-14 from (0:inf);
    parameter real cw_tb_bb = 7.878769e-15 from (0:inf);
    parameter real cw_tb_vss = 1.223117e-14 from (0:inf);
    parameter real cw_bb_vss = 2.189669e-14 from (0:inf);

    analog begin
        I(ta, ba) <+ c_a * ddt(V(ta, ba));
        I(tb, bb) <+ c_b * ddt(V(tb, bb));
        I(ta, ba) <+ cw_ta_ba * ddt(V(ta, ba));
        I(ta, tb) <+ cw_ta_tb * ddt(V(ta, tb));
        I(ta, bb) <+ cw_ta_bb * ddt(V(ta, bb));
        I(ta, vss) <+ cw_ta_vss * ddt(V(ta, vss));
        I(ba, tb) <+ cw_ba_tb * ddt(V(ba, tb));
        I(ba, bb) <+ cw_ba_bb * ddt(V(ba, bb));
        I(ba, vss) <+ cw_ba_vss * ddt(V(ba, vss));
        I(tb, bb) <+ cw_tb_bb * ddt(V(tb, bb));
        I(tb, vss) <+ cw_tb_vss * ddt(V(tb, vss));
        I(bb, vss) <+ cw_bb_vss * ddt(V(bb, vss));
    end
endmodule
