`include "constants.vams"
`include "disciplines.vams"

// resistor_array, written by sielay.build from specs/resistor_array.yaml; do not edit
// 8 units of 2 res_xhigh_po stripes 0.69 um wide, at the kit's typical model: each stripe
// is its body, the sheet resistance over the effective length and width, and two heads, the end
// resistance at this width. The heads follow the kit's reshead temperature coefficients. The body's
// resbody coefficients are not applied, as ngspice 45 leaves them out for the kit's voltage-dependent
// body; the voltage coefficients and the substrate capacitance are not in this view.
module resistor_array(ta, tb, mid, vss);
    inout ta, tb, mid, vss;
    electrical ta, tb, mid, vss;
    electrical na1, na2, na3, nb1, nb2, nb3;

    parameter real head_tc1 = -0.00043;
    parameter real head_tc2 = -1.3e-05;
    parameter real head_tnom = 25;
    parameter real body_a0 = 125809.5 from (0:inf);
    parameter real heads_a0 = 368.2975 from [0:inf);
    parameter real body_a1 = 125809.5 from (0:inf);
    parameter real heads_a1 = 368.2975 from [0:inf);
    parameter real body_a2 = 125809.5 from (0:inf);
    parameter real heads_a2 = 368.2975 from [0:inf);
    parameter real body_a3 = 125809.5 from (0:inf);
    parameter real heads_a3 = 368.2975 from [0:inf);
    parameter real body_b0 = 125809.5 from (0:inf);
    parameter real heads_b0 = 368.2975 from [0:inf);
    parameter real body_b1 = 125809.5 from (0:inf);
    parameter real heads_b1 = 368.2975 from [0:inf);
    parameter real body_b2 = 125809.5 from (0:inf);
    parameter real heads_b2 = 368.2975 from [0:inf);
    parameter real body_b3 = 125809.5 from (0:inf);
    parameter real heads_b3 = 368.2975 from [0:inf);

    real dt, head;

    analog begin
        dt = $temperature - (head_tnom + `P_CELSIUS0);
        head = 1 + head_tc1 * dt + head_tc2 * dt * dt;
        I(ta, na1) <+ V(ta, na1) / (body_a0 + heads_a0 * head);
        I(na1, na2) <+ V(na1, na2) / (body_a1 + heads_a1 * head);
        I(na2, na3) <+ V(na2, na3) / (body_a2 + heads_a2 * head);
        I(na3, mid) <+ V(na3, mid) / (body_a3 + heads_a3 * head);
        I(tb, nb1) <+ V(tb, nb1) / (body_b0 + heads_b0 * head);
        I(nb1, nb2) <+ V(nb1, nb2) / (body_b1 + heads_b1 * head);
        I(nb2, nb3) <+ V(nb2, nb3) / (body_b2 + heads_b2 * head);
        I(nb3, mid) <+ V(nb3, mid) / (body_b3 + heads_b3 * head);
    end
endmodule
