dac element verilog-a view, differential current step at tt
nview d en outp outn vrefp vrefm vcm vdd vss element_view
.model element_view dac_element

vvdd vdd 0 1.8
vvss vss 0 0
vrefp vrefp 0 1.65
vrefm vrefm 0 0.15
vvcm vcm 0 0.9
voutp outp 0 0.9
voutn outn 0 0.9
vd d 0 1.8
ven en 0 1.8

.control
op
let current = i(voutp) - i(voutn)
set high = $&current

alter vd dc = 0
op
let current = i(voutp) - i(voutn)
set low = $&current

let element = 1e9 * ($high - $low) / 2
echo "element_current_na = $&element"
.endc
.end
