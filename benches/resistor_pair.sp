resistor pair ratio of the reference resistor array
xdut ta tb mid vss resistor_array

vss vss 0 0
vmid mid 0 0.9
va ta 0 1.65
vb tb 0 1.65

.control
op
let ra = 0.75 / (-i(va))
let rb = 0.75 / (-i(vb))
let ratio_error = 100 * abs(ra / rb - 1)
echo "ra_ohm = $&ra"
echo "rb_ohm = $&rb"
echo "ratio_error_pct = $&ratio_error"
.endc
.end
