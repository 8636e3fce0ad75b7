pnp_tile ptat delta-Vbe of the 1:8 tile at 1e-06 A into each emitter
* written by sielay.build from specs/pnp_tile.yaml; do not edit
xdut e1 e8 b c pnp_tile

vb b 0 0
vc c 0 0
iunit 0 e1 1e-06
igroup 0 e8 1e-06

* the corner sets .temp, so the ideal value takes the run's own temperature from this source
btemp temp 0 v=temper

.control
op
let temp_c = v(temp)
let ideal = 1000 * boltz * (temp_c + 273.15) / echarge * ln(8)
let dvbe = 1000 * (v(e1) - v(e8))
let ptat_error = 100 * abs(dvbe / ideal - 1)
echo "temp_c = $&temp_c"
echo "dvbe_mv = $&dvbe"
echo "ideal_mv = $&ideal"
echo "ptat_error_pct = $&ptat_error"
.endc
.end
