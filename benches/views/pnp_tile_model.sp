pnp_tile verilog-a view against the cell: delta-Vbe at 1e-06 A into each emitter
* written by sielay.build from specs/pnp_tile.yaml; do not edit
* the point: the bench's own bias, base and collector at ground
xdut e1 e8 b c pnp_tile
nview view_unit view_group b c view_pnp_tile
.model view_pnp_tile pnp_tile

vb b 0 0
vc c 0 0
iunit 0 e1 1e-06
igroup 0 e8 1e-06
iview_unit 0 view_unit 1e-06
iview_group 0 view_group 1e-06

.control
op
let dut = 1000 * (v(e1) - v(e8))
let model = 1000 * (v(view_unit) - v(view_group))
let error = 100 * abs(model / dut - 1)
echo "dut_mv = $&dut"
echo "model_mv = $&model"
echo "model_error_pct = $&error"
.endc
.end
