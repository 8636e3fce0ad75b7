`include "constants.vams"
`include "disciplines.vams"

// pnp_tile, written by sielay.build from specs/pnp_tile.yaml; do not edit
// 1 unit and 8 group devices of sky130_fd_pr__pnp_05v5_W3p40L3p40, each the Gummel-Poon DC equations of the kit's
// typical model card with the base-collector junction at 0 V, as ngspice evaluates them: the
// collector current over qb (reverse Early voltage and knee current) to the collector, the base
// current over bf and the recombination current ise to the base. The saturation-current ratio of
// the two emitters is the tile's count of devices; the series resistances are not in this view.
module pnp_tile(e1, e8, b, c);
    inout e1, e8, b, c;
    electrical e1, e8, b, c;

    parameter real unit_count = 1 from (0:inf);
    parameter real group_count = 8 from (0:inf);
    parameter real is = 7.151747e-18;
    parameter real bf = 18.74147;
    parameter real ise = 7.68095e-16;
    parameter real ne = 1.64;
    parameter real nf = 1.0009;
    parameter real var = 4.3;
    parameter real ikf = 0.00038589;
    parameter real nkf = 0.426;
    parameter real tikf1 = -0.002456;
    parameter real xti = 5;
    parameter real xtb = 1.692;
    parameter real eg = 1.125;
    parameter real tref = 30;
    parameter real tnf1 = 5.972e-06;
    parameter real tnf2 = -3e-08;

    real vt, t, ratio, dt, factlog, sat, leak, beta, knee, emission, v, forward, q1, qb;

    analog begin
        vt = $vt;
        t = $temperature;
        ratio = t / (tref + `P_CELSIUS0);
        dt = t - (tref + `P_CELSIUS0);
        factlog = (ratio - 1) * eg / vt + xti * ln(ratio);
        sat = is * exp(factlog);
        beta = bf * pow(ratio, xtb);
        leak = ise * exp(factlog / ne) / pow(ratio, xtb);
        knee = ikf * (1 + tikf1 * dt);
        emission = nf * (1 + tnf1 * dt + tnf2 * dt * dt);

        // unit_count: collector current over qb to the collector, base current to the base
        v = V(e1, b);
        forward = sat * (limexp(v / (emission * vt)) - 1);
        q1 = 1 / (1 - v / var);
        qb = q1 * (1 + pow(max(0, 1 + 4 * forward / knee), nkf)) / 2;
        I(e1, c) <+ unit_count * forward / qb;
        I(e1, b) <+ unit_count * (forward / beta + leak * (limexp(v / (ne * vt)) - 1));

        // group_count: collector current over qb to the collector, base current to the base
        v = V(e8, b);
        forward = sat * (limexp(v / (emission * vt)) - 1);
        q1 = 1 / (1 - v / var);
        qb = q1 * (1 + pow(max(0, 1 + 4 * forward / knee), nkf)) / 2;
        I(e8, c) <+ group_count * forward / qb;
        I(e8, b) <+ group_count * (forward / beta + leak * (limexp(v / (ne * vt)) - 1));
    end
endmodule
