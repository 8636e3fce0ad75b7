dac elements: thermometer codes and element disables
xdut d_0 d_1 d_2 d_3 d_4 d_5 d_6 d_7 d_8 d_9 d_10 d_11 d_12 d_13 d_14 en_0 en_1 en_2 en_3 en_4 en_5 en_6 en_7 en_8 en_9 en_10 en_11 en_12 en_13 en_14 outp outn vrefp vrefm vcm vdd vss feedback_dac

vvdd vdd 0 {vdd}
vvss vss 0 0
vrefp vrefp 0 1.65
vrefm vrefm 0 0.15
vvcm vcm 0 0.9
voutp outp 0 0.9
voutn outn 0 0.9

* one dc sweep walks the 31 points in one load of the netlist: points 0 to 15 are the thermometer codes
* with every element enabled, and point 16 + k removes element k at its removal code. Elements 0 to 7
* are removed at code 12 and 8 to 14 at code 3, inside the code ranges of the two calibration offsets.
* Under the HSPICE compatibility mode of signoff's start-up file ngspice solves every point of a dc
* sweep as an operating point from scratch, so the order of the points does not bear on the run
vpoint point 0 0
* without a conductance at the node, klu fails to factor the sweep's first newton matrix
rpoint point 0 1k
.func code(p) { p < 15.5 ? p : (p < 23.5 ? 12 : 3) }
.func on(p, k) { code(p) > k + 0.5 ? 1 : 0 }
.func kept(p, k) { abs(p - 16 - k) < 0.5 ? 0 : 1 }

bd_0 d_0 0 v = {vdd} * on(v(point), 0)
bd_1 d_1 0 v = {vdd} * on(v(point), 1)
bd_2 d_2 0 v = {vdd} * on(v(point), 2)
bd_3 d_3 0 v = {vdd} * on(v(point), 3)
bd_4 d_4 0 v = {vdd} * on(v(point), 4)
bd_5 d_5 0 v = {vdd} * on(v(point), 5)
bd_6 d_6 0 v = {vdd} * on(v(point), 6)
bd_7 d_7 0 v = {vdd} * on(v(point), 7)
bd_8 d_8 0 v = {vdd} * on(v(point), 8)
bd_9 d_9 0 v = {vdd} * on(v(point), 9)
bd_10 d_10 0 v = {vdd} * on(v(point), 10)
bd_11 d_11 0 v = {vdd} * on(v(point), 11)
bd_12 d_12 0 v = {vdd} * on(v(point), 12)
bd_13 d_13 0 v = {vdd} * on(v(point), 13)
bd_14 d_14 0 v = {vdd} * on(v(point), 14)

ben_0 en_0 0 v = {vdd} * kept(v(point), 0)
ben_1 en_1 0 v = {vdd} * kept(v(point), 1)
ben_2 en_2 0 v = {vdd} * kept(v(point), 2)
ben_3 en_3 0 v = {vdd} * kept(v(point), 3)
ben_4 en_4 0 v = {vdd} * kept(v(point), 4)
ben_5 en_5 0 v = {vdd} * kept(v(point), 5)
ben_6 en_6 0 v = {vdd} * kept(v(point), 6)
ben_7 en_7 0 v = {vdd} * kept(v(point), 7)
ben_8 en_8 0 v = {vdd} * kept(v(point), 8)
ben_9 en_9 0 v = {vdd} * kept(v(point), 9)
ben_10 en_10 0 v = {vdd} * kept(v(point), 10)
ben_11 en_11 0 v = {vdd} * kept(v(point), 11)
ben_12 en_12 0 v = {vdd} * kept(v(point), 12)
ben_13 en_13 0 v = {vdd} * kept(v(point), 13)
ben_14 en_14 0 v = {vdd} * kept(v(point), 14)

* the extracted block has about 4,200 equations, on which klu solves an operating point about 8 times faster than sparse
.option klu
* a disabled element leaves a residual of some 0.01 nA that the calibration model uses, and a newton
* search stops at default tolerances up to 1.2 pA from the solution, which moved cal_ratio of one sample
* from 0.1015 to 0.0909; at these tolerances the sweep and separate operating points agree within 0.01 pA
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
set numdgt = 12
set wr_singlescale
let supply = @vvdd[dc]
set supply = "$&supply"

dc vpoint 0 30 1

* the code and the removed element are read back from the data and enable inputs as applied
let code = floor((v(d_0) + v(d_1) + v(d_2) + v(d_3) + v(d_4) + v(d_5) + v(d_6) + v(d_7) + v(d_8) + v(d_9) + v(d_10) + v(d_11) + v(d_12) + v(d_13) + v(d_14)) / supply + 0.5)
let disabled = floor(1 * (1 - v(en_0) / supply) + 2 * (1 - v(en_1) / supply) + 3 * (1 - v(en_2) / supply) + 4 * (1 - v(en_3) / supply) + 5 * (1 - v(en_4) / supply) + 6 * (1 - v(en_5) / supply) + 7 * (1 - v(en_6) / supply) + 8 * (1 - v(en_7) / supply) + 9 * (1 - v(en_8) / supply) + 10 * (1 - v(en_9) / supply) + 11 * (1 - v(en_10) / supply) + 12 * (1 - v(en_11) / supply) + 13 * (1 - v(en_12) / supply) + 14 * (1 - v(en_13) / supply) + 15 * (1 - v(en_14) / supply) + 0.5) - 1
let i_outp = i(voutp)
let i_outn = i(voutn)
setscale code
echo "code disabled i_outp i_outn" > elements.dat
set appendwrite
wrdata elements.dat disabled i_outp i_outn
.endc
.end
