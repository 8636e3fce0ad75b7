`include "disciplines.vams"

// mim_array, written by sielay.build from specs/mim_array.yaml; do not edit
// each group is its units of cap_mim_m3_1 at 10 x 10 um, at the kit's typical model: the area
// coefficient 2e-15 F/um^2 times each side grown by 0.15 um, which is the area and
// perimeter part together; the wiring capacitance of the drawn array is not in this view
module mim_array(ta, ba, tb, bb, vss);
    inout ta, ba, tb, bb, vss;
    electrical ta, ba, tb, bb, vss;

    // group a, 4 units
    parameter real c_a = 8.2418e-13 from (0:inf);
    // group b, 4 units
    parameter real c_b = 8.2418e-13 from (0:inf);

    analog begin
        I(ta, ba) <+ c_a * ddt(V(ta, ba));
        I(tb, bb) <+ c_b * ddt(V(tb, bb));
    end
endmodule
