mim_array verilog-a view against the cell: capacitance of group a's top plate, every other port grounded
* written by sielay.build from specs/mim_array.yaml; do not edit
* the point: the bench's own 1000000 Hz, where the plates' series resistance is negligible
xdut drive_a 0 0 0 0 mim_array
nview view_drive 0 0 0 0 view_mim_array
.model view_mim_array mim_array

vdut drive_a 0 0 ac 1
vview view_drive 0 0 ac 1

.control
ac lin 1 1000000 1000000
let dut = -imag(i(vdut)) / (2 * pi * 1000000) * 1e15
let model = -imag(i(vview)) / (2 * pi * 1000000) * 1e15
let error = 100 * abs(model / dut - 1)
echo "dut_ff = $&dut"
echo "model_ff = $&model"
echo "model_error_pct = $&error"
.endc
.end
