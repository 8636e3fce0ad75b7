dac steering switch drop, every element in both data states
xdut d_0 d_1 d_2 d_3 d_4 d_5 d_6 d_7 d_8 d_9 d_10 d_11 d_12 d_13 d_14 en_0 en_1 en_2 en_3 en_4 en_5 en_6 en_7 en_8 en_9 en_10 en_11 en_12 en_13 en_14 outp outn vrefp vrefm vcm vdd vss feedback_dac

vvdd vdd 0 {vdd}
vvss vss 0 0
vrefp vrefp 0 1.65
vrefm vrefm 0 0.15
vvcm vcm 0 0.9
voutp outp 0 0.9
voutn outn 0 0.9

vd_0 d_0 0 {vdd}
vd_1 d_1 0 {vdd}
vd_2 d_2 0 {vdd}
vd_3 d_3 0 {vdd}
vd_4 d_4 0 {vdd}
vd_5 d_5 0 {vdd}
vd_6 d_6 0 {vdd}
vd_7 d_7 0 {vdd}
vd_8 d_8 0 {vdd}
vd_9 d_9 0 {vdd}
vd_10 d_10 0 {vdd}
vd_11 d_11 0 {vdd}
vd_12 d_12 0 {vdd}
vd_13 d_13 0 {vdd}
vd_14 d_14 0 {vdd}

ven_0 en_0 0 {vdd}
ven_1 en_1 0 {vdd}
ven_2 en_2 0 {vdd}
ven_3 en_3 0 {vdd}
ven_4 en_4 0 {vdd}
ven_5 en_5 0 {vdd}
ven_6 en_6 0 {vdd}
ven_7 en_7 0 {vdd}
ven_8 en_8 0 {vdd}
ven_9 en_9 0 {vdd}
ven_10 en_10 0 {vdd}
ven_11 en_11 0 {vdd}
ven_12 en_12 0 {vdd}
ven_13 en_13 0 {vdd}
ven_14 en_14 0 {vdd}

* the extracted block has about 4,200 equations, on which klu solves an operating point about 8 times faster than sparse
.option klu

.control
* each op starts a new plot, so the worst drop is carried in variables
set worst = 0
set worst_at = none

* d = 1: np joins outp, nm joins outn
op
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let drop_p = abs(v(xdut.np_$k) - v(outp)) / (v(vrefp) - v(outp))
  let drop_m = abs(v(outn) - v(xdut.nm_$k)) / (v(outn) - v(vrefm))
  if drop_p > $worst
    set worst = "$&drop_p"
    set worst_at = "rp_$k at data 1"
  end
  if drop_m > $worst
    set worst = "$&drop_m"
    set worst_at = "rm_$k at data 1"
  end
end

* d = 0: np joins outn, nm joins outp
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  alter vd_$k dc = 0
end
op
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let drop_p = abs(v(xdut.np_$k) - v(outn)) / (v(vrefp) - v(outn))
  let drop_m = abs(v(outp) - v(xdut.nm_$k)) / (v(outp) - v(vrefm))
  if drop_p > $worst
    set worst = "$&drop_p"
    set worst_at = "rp_$k at data 0"
  end
  if drop_m > $worst
    set worst = "$&drop_m"
    set worst_at = "rm_$k at data 0"
  end
end

let worst = 100 * $worst
echo "largest drop at $worst_at"
echo "switch_error_pct = $&worst"
.endc
.end
