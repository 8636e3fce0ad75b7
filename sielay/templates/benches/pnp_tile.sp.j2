{{ cell }} ptat delta-Vbe of the {{ unit_count }}:{{ group_count }} tile at {{ current | number }} A into each emitter
* written by sielay.build from {{ source }}; do not edit
xdut {{ unit_emitter }} {{ group_emitter }} {{ base }} {{ collector }} {{ cell }}

vb {{ base }} 0 0
vc {{ collector }} 0 0
iunit 0 {{ unit_emitter }} {{ current | number }}
igroup 0 {{ group_emitter }} {{ current | number }}

* the corner sets .temp, so the ideal value takes the run's own temperature from this source
btemp temp 0 v=temper

.control
op
let temp_c = v(temp)
let ideal = 1000 * boltz * (temp_c + 273.15) / echarge * ln({{ (group_count / unit_count) | positive }})
let dvbe = 1000 * (v({{ unit_emitter }}) - v({{ group_emitter }}))
let ptat_error = 100 * abs(dvbe / ideal - 1)
echo "temp_c = $&temp_c"
echo "dvbe_mv = $&dvbe"
echo "ideal_mv = $&ideal"
echo "ptat_error_pct = $&ptat_error"
.endc
.end
