`include "constants.vams"
`include "disciplines.vams"

module pnp_tile(e1, e8, b, c);
    inout e1, e8, b, c;
    electrical e1, e8, b, c;

    // kit's pnp_05v5_W3p40L3p40 at its reference temperature
    parameter real is = 7.119e-18 from (0:inf);
    parameter real xti = 5.0;
    parameter real eg = 1.125 from (0:inf);
    parameter real tnom = 30;

    // fitted to the tile's delta-Vbe, 1.12 % to 1.27 % above kT/q ln 8 at 1 uA per unit
    parameter real n = 1.012 from (0:inf);

    // eight copies of the unit are assumed to give exactly 8 times its saturation current, because the drawn tile's own ratio is not extracted
    parameter real ratio = 8 from (0:inf);

    real warming, is_t, vt;

    analog begin
        vt = $vt;
        warming = $temperature / (tnom + `P_CELSIUS0);
        is_t = is * pow(warming, xti / n) * exp((warming - 1) * eg / (n * vt));

        // the emitter current returns through the base, so keep base and collector at one potential
        I(e1, b) <+ is_t * (limexp(V(e1, b) / (n * vt)) - 1);
        I(e8, b) <+ ratio * is_t * (limexp(V(e8, b) / (n * vt)) - 1);
    end
endmodule
