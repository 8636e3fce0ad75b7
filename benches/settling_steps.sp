feedback dac settling of element 0 after a code step of four into the first integrator

.param vdd=1.8
.param period=651n edge=1n delay=10n
.param gain=12589.25 unity=33.7meg rpole=1meg

* the integrator does not hold the common mode of the virtual grounds, which each data edge moves a little and
* which settles over several periods; the first period brings the toggling into its periodic state, and
* benches/settling.py judges the second and fails where the final current still moves between them
.param periods=2

* supplies and references
vvdd vdd 0 {vdd}
vvss vss 0 0
vrefp vrefp 0 1.65
vrefm vrefm 0 0.15
vvcm vcm 0 0.9
vinput input 0 0.9

* elements 0, 8, 9 and 10 toggle in phase between codes 7 and 11, 1 to 7 held on, 11 to 14 held off
vd0 d_0 0 pulse(0 {vdd} {delay} {edge} {edge} {period/2-edge} {period})

* toggling dac
xdut d_0 vdd vdd vdd vdd vdd vdd vdd d_0 d_0 d_0 vss vss vss vss
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ xp xn vrefp vrefm vcm vdd vss feedback_dac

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

* the two codes leave three elements of net current on average, so the integrator is started at rest rather than at
* its railed dc point
.ic v(xp)=0.9 v(xn)=0.9 v(pole)=0

* the tolerances sit far below the own current's 0.23 nA band
.options reltol=1e-4 abstol=1e-15 method=gear
.tran 0.1n {delay+edge/2+periods*period+10n} 0 1n

.control
save v(d_0) v.xdut.vprobe0p#branch v.xdut.vprobe0n#branch
run
* element 0's own current, from the probes that benches/settling_run.py --probe 0 puts behind its switches
let own0p = v.xdut.vprobe0p#branch
let own0n = v.xdut.vprobe0n#branch
set wr_singlescale
set wr_vecnames
wrdata settling.txt v(d_0) own0p own0n
.endc
.end
