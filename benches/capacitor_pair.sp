capacitor pair ratio of the reference cap_mim_m3_1 array
* each half is driven in its own copy of the array, so one AC run gives both; every other port is grounded
xa ta 0 0 0 0 mim_array
xb 0 0 tb 0 0 mim_array

va ta 0 0 ac 1
vb tb 0 0 ac 1

.control
ac lin 1 1meg 1meg
let ca = -imag(i(va)) / (2 * pi * 1e6) * 1e15
let cb = -imag(i(vb)) / (2 * pi * 1e6) * 1e15
let ratio_error = 100 * abs(ca / cb - 1)
echo "ca_ff = $&ca"
echo "cb_ff = $&cb"
echo "ratio_error_pct = $&ratio_error"
.endc
.end
