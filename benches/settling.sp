feedback dac settling of elements 0 and 7 into the first integrator

.param vdd=1.8
.param period=651n edge=1n delay=10n
.param gain=12589.25 unity=33.7meg rpole=1meg
.param periods=2

* supplies and references
vvdd vdd 0 {vdd}
vvss vss 0 0
vrefp vrefp 0 1.65
vrefm vrefm 0 0.15
vvcm vcm 0 0.9
vinput input 0 0.9

* elements 0 and 7 toggle in phase, 1 to 6 held on, 8 to 14 held off
vd0 d_0 0 pulse(0 {vdd} {delay} {edge} {edge} {period/2-edge} {period})
vd7 d_7 0 pulse(0 {vdd} {delay} {edge} {edge} {period/2-edge} {period})

* toggling dac
xdut d_0 vdd vdd vdd vdd vdd vdd d_7 vss vss vss vss vss vss vss
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ dutp dutn vrefp vrefm vcm vdd vss feedback_dac
vdutp dutp xp 0
vdutn dutn xn 0

* replays, toggled element disabled, outputs copied from the virtual grounds
xreplay0 d_0 vdd vdd vdd vdd vdd vdd d_7 vss vss vss vss vss vss vss
+ vss vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ replay0p replay0n vrefp vrefm vcm vdd vss feedback_dac
vreplay0p replay0p force0p 0
vreplay0n replay0n force0n 0
eforce0p force0p 0 xp 0 1
eforce0n force0n 0 xn 0 1

xreplay7 d_0 vdd vdd vdd vdd vdd vdd d_7 vss vss vss vss vss vss vss
+ vdd vdd vdd vdd vdd vdd vdd vss vdd vdd vdd vdd vdd vdd vdd
+ replay7p replay7n vrefp vrefm vcm vdd vss feedback_dac
vreplay7p replay7p force7p 0
vreplay7n replay7n force7n 0
eforce7p force7p 0 xp 0 1
eforce7n force7n 0 xn 0 1

* first integrator
rinp input xp 200k
rinn input xn 200k
cintp xp yp 4p
cintn xn yn 4p
gopamp 0 pole xp xn {gain/rpole}
rpole pole 0 {rpole}
cpole pole 0 {gain/(6.283185307*unity*rpole)}
eoutp yp vcm pole 0 -0.5
eoutn yn vcm pole 0 0.5

* the held code leaves one element of net current, so the integrator is started at rest rather than at its railed dc point;
* the first period brings the toggling into its periodic state, and benches/settling.py judges the second
.ic v(xp)=0.9 v(xn)=0.9 v(pole)=0

* the own current is the difference of two dac currents, so the tolerances sit far below its 0.23 nA band
* a 1 ns step limit resolves settle_ns to about 0.2 ns at a quarter of the run time of 0.2 ns steps; at 2 ns and 4 ns
* the own current's tail moves by up to 60 pA and 140 pA, and settle_ns reads 0.6 ns and 3 ns short
.options reltol=1e-4 abstol=1e-15 method=gear
.tran 0.1n {delay+edge/2+periods*period+10n} 0 1n

.control
save v(d_0) v(d_7) vdutp#branch vdutn#branch vreplay0p#branch vreplay0n#branch vreplay7p#branch vreplay7n#branch
run
let own0p = i(vdutp) - i(vreplay0p)
let own0n = i(vdutn) - i(vreplay0n)
let own7p = i(vdutp) - i(vreplay7p)
let own7n = i(vdutn) - i(vreplay7n)
set wr_singlescale
set wr_vecnames
wrdata settling.txt v(d_0) v(d_7) own0p own0n own7p own7n
.endc
.end
