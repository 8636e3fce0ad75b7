mim_array capacitor ratio: each group's top plate driven in its own copy, every other port grounded
* written by sielay.build from specs/mim_array.yaml; do not edit
* expected ratio b over a: 4 over 4 units
xa drive_a 0 0 0 0 mim_array
xb 0 0 drive_b 0 0 mim_array

va drive_a 0 0 ac 1
vb drive_b 0 0 ac 1

.control
ac lin 1 1000000 1000000
let c_a = -imag(i(va)) / (2 * pi * 1000000) * 1e15
echo "c_a_ff = $&c_a"
let c_b = -imag(i(vb)) / (2 * pi * 1000000) * 1e15
echo "c_b_ff = $&c_b"
let ratio_error = 100 * abs((c_b / c_a) / 1 - 1)
echo "ratio_error_pct = $&ratio_error"
.endc
.end
