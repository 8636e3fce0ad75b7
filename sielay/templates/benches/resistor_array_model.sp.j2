{{ cell }} verilog-a view against the cell: resistance from {{ port.name }} to {{ reference }}, the other ports open
* written by sielay.build from {{ source }}; do not edit
* the point: the bench's first port at the same {{ drop | number }} V above {{ reference }}, where the view's
* missing voltage coefficients are smallest
xdut {{ port.nodes | join(" ") }} {{ cell }}
nview {{ view_nodes | join(" ") }} view_{{ cell }}
.model view_{{ cell }} {{ cell }}

vss vss 0 0
vref ref 0 {{ vref | number }}
vdut drive_{{ port.name }} 0 {{ (vref + drop) | number }}
vview view_drive 0 {{ (vref + drop) | number }}

.control
op
let dut = {{ drop | number }} / (-i(vdut))
let model = {{ drop | number }} / (-i(vview))
let error = 100 * abs(model / dut - 1)
echo "dut_ohm = $&dut"
echo "model_ohm = $&model"
echo "model_error_pct = $&error"
.endc
.end
