`include "disciplines.vams"

module resistor_array(ta, tb, mid, vss);
    inout ta, tb, mid, vss;
    electrical ta, tb, mid, vss;
    electrical na1, na2, na3, nb1, nb2, nb3;

    // units of two 20 um res_xhigh_po_0p69 stripes at tt
    parameter real ra_0 = 126.1e3 from (0:inf);
    parameter real ra_1 = 126.1e3 from (0:inf);
    parameter real ra_2 = 126.1e3 from (0:inf);
    parameter real ra_3 = 126.1e3 from (0:inf);
    parameter real rb_0 = 126.1e3 from (0:inf);
    parameter real rb_1 = 126.1e3 from (0:inf);
    parameter real rb_2 = 126.1e3 from (0:inf);
    parameter real rb_3 = 126.1e3 from (0:inf);

    analog begin
        I(ta, na1) <+ V(ta, na1) / ra_0;
        I(na1, na2) <+ V(na1, na2) / ra_1;
        I(na2, na3) <+ V(na2, na3) / ra_2;
        I(na3, mid) <+ V(na3, mid) / ra_3;

        I(tb, nb1) <+ V(tb, nb1) / rb_0;
        I(nb1, nb2) <+ V(nb1, nb2) / rb_1;
        I(nb2, nb3) <+ V(nb2, nb3) / rb_2;
        I(nb3, mid) <+ V(nb3, mid) / rb_3;
    end
endmodule
