{{ cell }} verilog-a view against the cell: capacitance of group {{ group.name }}'s top plate, every other port grounded
* written by sielay.build from {{ source }}; do not edit
* the point: the bench's own {{ frequency | number }} Hz, where the plates' series resistance is negligible
xdut {{ group.nodes | join(" ") }} {{ cell }}
nview {{ view_nodes | join(" ") }} view_{{ cell }}
.model view_{{ cell }} {{ cell }}

vdut drive_{{ group.name }} 0 0 ac 1
vview view_drive 0 0 ac 1

.control
ac lin 1 {{ frequency | number }} {{ frequency | number }}
let dut = -imag(i(vdut)) / (2 * pi * {{ frequency | number }}) * 1e15
let model = -imag(i(vview)) / (2 * pi * {{ frequency | number }}) * 1e15
let error = 100 * abs(model / dut - 1)
echo "dut_ff = $&dut"
echo "model_ff = $&model"
echo "model_error_pct = $&error"
.endc
.end
