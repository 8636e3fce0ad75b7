attenuator input resistance of each side at 0 dB
* step 0, trim word 3, the inputs 0.3 V either side of the 0.9 V virtual grounds
xdut inp inn outp outn step_0 step_1 step_2 step_3 trim_0 trim_1 trim_2 vdd vss attenuator

vvdd vdd 0 {vdd}
vvss vss 0 0
vinp inp 0 1.2
vinn inn 0 0.6
voutp outp 0 0.9
voutn outn 0 0.9
vstep_0 step_0 0 0
vstep_1 step_1 0 0
vstep_2 step_2 0 0
vstep_3 step_3 0 0
vtrim_0 trim_0 0 {vdd}
vtrim_1 trim_1 0 {vdd}
vtrim_2 trim_2 0 0

.control
op
let rp = 0.3 / abs(i(vinp)) / 1000
let rn = 0.3 / abs(i(vinn)) / 1000
echo "r0_kohm = $&rp"
echo "r0_kohm = $&rn"
.endc
.end
