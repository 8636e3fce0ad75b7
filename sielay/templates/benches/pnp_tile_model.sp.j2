{{ cell }} verilog-a view against the cell: delta-Vbe at {{ current | number }} A into each emitter
* written by sielay.build from {{ source }}; do not edit
* the point: the bench's own bias, base and collector at ground
xdut {{ unit_emitter }} {{ group_emitter }} {{ base }} {{ collector }} {{ cell }}
nview view_unit view_group {{ base }} {{ collector }} view_{{ cell }}
.model view_{{ cell }} {{ cell }}

vb {{ base }} 0 0
vc {{ collector }} 0 0
iunit 0 {{ unit_emitter }} {{ current | number }}
igroup 0 {{ group_emitter }} {{ current | number }}
iview_unit 0 view_unit {{ current | number }}
iview_group 0 view_group {{ current | number }}

.control
op
let dut = 1000 * (v({{ unit_emitter }}) - v({{ group_emitter }}))
let model = 1000 * (v(view_unit) - v(view_group))
let error = 100 * abs(model / dut - 1)
echo "dut_mv = $&dut"
echo "model_mv = $&model"
echo "model_error_pct = $&error"
.endc
.end
