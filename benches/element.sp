dac element current and switch drop
xdut d en outp outn vrefp vrefm vcm vdd vss dac_element

vvdd vdd 0 {vdd}
vvss vss 0 0
vrefp vrefp 0 1.65
vrefm vrefm 0 0.15
vvcm vcm 0 0.9
voutp outp 0 0.9
voutn outn 0 0.9
vd d 0 {vdd}
ven en 0 {vdd}

.control
* each op starts a new plot, so results are carried in variables
op
let current = i(voutp) - i(voutn)
let drop_p = abs(v(xdut.np) - v(outp)) / (v(vrefp) - v(outp))
let drop_m = abs(v(outn) - v(xdut.nm)) / (v(outn) - v(vrefm))
set high = $&current
set high_drop_p = $&drop_p
set high_drop_m = $&drop_m

alter vd dc = 0
op
let current = i(voutp) - i(voutn)
let drop_p = abs(v(xdut.np) - v(outn)) / (v(vrefp) - v(outn))
let drop_m = abs(v(outp) - v(xdut.nm)) / (v(outp) - v(vrefm))
set low = $&current
set low_drop_p = $&drop_p
set low_drop_m = $&drop_m


let element = 1e9 * ($high - $low) / 2
let drops = vector(4)
let drops[0] = $high_drop_p
let drops[1] = $high_drop_m
let drops[2] = $low_drop_p
let drops[3] = $low_drop_m
let worst = 100 * vecmax(drops)
echo "element_current_na = $&element"
echo "switch_error_pct = $&worst"
.endc
.end
