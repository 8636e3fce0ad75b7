attenuator distortion: the dc transfer of every step over the full-scale input, 41 points a step
xdut inp inn outp outn step_0 step_1 step_2 step_3 trim_0 trim_1 trim_2 vdd vss attenuator

vvdd vdd 0 {vdd}
vvss vss 0 0
voutp outp 0 0.9
voutn outn 0 0.9

* one dc sweep walks the 533 points: point p is step floor(p / 41) at phase k, the differential input
* being 1.2 V cos(pi k / 40), so that the 41 points of a step are one half period of a full-scale sine
* sampled evenly in phase; k runs 0 to 40 on even steps and back on odd ones, so the input never jumps
vpoint point 0 0
* without a conductance at the node, klu fails to factor the sweep's first newton matrix
rpoint point 0 1k
.func bit(x, k) { floor(x / 2^k) - 2 * floor(x / 2^(k + 1)) }
.func stepof(p) { floor(p / 41) }
.func along(p) { p - 41 * stepof(p) }
.func phase(p) { bit(stepof(p), 0) > 0.5 ? 40 - along(p) : along(p) }

binp inp 0 v = 0.9 + 0.6 * cos(3.14159265358979 * phase(v(point)) / 40)
binn inn 0 v = 0.9 - 0.6 * cos(3.14159265358979 * phase(v(point)) / 40)
bstep_0 step_0 0 v = {vdd} * bit(stepof(v(point)), 0)
bstep_1 step_1 0 v = {vdd} * bit(stepof(v(point)), 1)
bstep_2 step_2 0 v = {vdd} * bit(stepof(v(point)), 2)
bstep_3 step_3 0 v = {vdd} * bit(stepof(v(point)), 3)
* trim word 2, the word nearest the design value at tt, at every step
vtrim_0 trim_0 0 0
vtrim_1 trim_1 0 {vdd}
vtrim_2 trim_2 0 0

.option klu
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
set numdgt = 12
set wr_singlescale
let supply = @vvdd[dc]

* a point whose newton search fails from the point before gets an operating point from scratch, whose own
* newton search then fails as well; noopiter sends it to gmin stepping at once instead of after another 100
* iterations (51 of the 533 points at ff_cold failed so while the decoder's nfets were 0.15 um long)
option noopiter
dc vpoint 0 532 1

* the step and the phase are read back from the inputs as applied
let step = floor((v(step_0) + 2 * v(step_1) + 4 * v(step_2) + 8 * v(step_3)) / supply + 0.5)
let input = v(inp) - v(inn)
let i_outp = i(voutp)
let i_outn = i(voutn)
setscale step
echo "step input i_outp i_outn" > distortion.dat
set appendwrite
wrdata distortion.dat input i_outp i_outn
.endc
.end
