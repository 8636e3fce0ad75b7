attenuator steps: every step at every trim word, the input 0.3 V either side of the virtual grounds
xdut inp inn outp outn step_0 step_1 step_2 step_3 trim_0 trim_1 trim_2 vdd vss attenuator

vvdd vdd 0 {vdd}
vvss vss 0 0
voutp outp 0 0.9
voutn outn 0 0.9

* one dc sweep walks the 208 points: point p is step floor(p / 16) at word floor(p / 2) mod 8, with the
* differential input at +0.6 V for even p and -0.6 V for odd p; the two inputs give each setting's slope,
* which leaves out the simulator's gmin currents from the n-wells into the taps
vpoint point 0 0
* without a conductance at the node, klu fails to factor the sweep's first newton matrix
rpoint point 0 1k
.func bit(x, k) { floor(x / 2^k) - 2 * floor(x / 2^(k + 1)) }
.func stepof(p) { floor(p / 16) }
.func wordof(p) { floor(p / 2) - 8 * floor(p / 16) }
.func sign(p) { 1 - 2 * (p - 2 * floor(p / 2)) }

binp inp 0 v = 0.9 + 0.3 * sign(v(point))
binn inn 0 v = 0.9 - 0.3 * sign(v(point))
bstep_0 step_0 0 v = {vdd} * bit(stepof(v(point)), 0)
bstep_1 step_1 0 v = {vdd} * bit(stepof(v(point)), 1)
bstep_2 step_2 0 v = {vdd} * bit(stepof(v(point)), 2)
bstep_3 step_3 0 v = {vdd} * bit(stepof(v(point)), 3)
btrim_0 trim_0 0 v = {vdd} * bit(wordof(v(point)), 0)
btrim_1 trim_1 0 v = {vdd} * bit(wordof(v(point)), 1)
btrim_2 trim_2 0 v = {vdd} * bit(wordof(v(point)), 2)

.option klu
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
set numdgt = 12
set wr_singlescale
let supply = @vvdd[dc]
set supply = "$&supply"

* a point whose newton search fails from the point before gets an operating point from scratch, whose own
* newton search then fails as well; noopiter sends it to gmin stepping at once instead of after another 100
* iterations (every point at ff_cold failed so while the decoder's nfets were 0.15 um long)
option noopiter
dc vpoint 0 207 1

* the step, word and input are read back from the inputs as applied
let step = floor((v(step_0) + 2 * v(step_1) + 4 * v(step_2) + 8 * v(step_3)) / supply + 0.5)
let word = floor((v(trim_0) + 2 * v(trim_1) + 4 * v(trim_2)) / supply + 0.5)
let input = v(inp) - v(inn)
let i_inp = i(binp)
let i_inn = i(binn)
let i_outp = i(voutp)
let i_outn = i(voutn)
setscale step
echo "step word input i_inp i_inn i_outp i_outn" > steps.dat
set appendwrite
wrdata steps.dat word input i_inp i_inn i_outp i_outn
.endc
.end
