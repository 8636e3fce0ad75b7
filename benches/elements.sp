dac elements: thermometer codes and element disables
xdut d_0 d_1 d_2 d_3 d_4 d_5 d_6 d_7 d_8 d_9 d_10 d_11 d_12 d_13 d_14 en_0 en_1 en_2 en_3 en_4 en_5 en_6 en_7 en_8 en_9 en_10 en_11 en_12 en_13 en_14 outp outn vrefp vrefm vcm vdd vss feedback_dac

vvdd vdd 0 {vdd}
vvss vss 0 0
vrefp vrefp 0 1.65
vrefm vrefm 0 0.15
vvcm vcm 0 0.9
voutp outp 0 0.9
voutn outn 0 0.9

vd_0 d_0 0 0
vd_1 d_1 0 0
vd_2 d_2 0 0
vd_3 d_3 0 0
vd_4 d_4 0 0
vd_5 d_5 0 0
vd_6 d_6 0 0
vd_7 d_7 0 0
vd_8 d_8 0 0
vd_9 d_9 0 0
vd_10 d_10 0 0
vd_11 d_11 0 0
vd_12 d_12 0 0
vd_13 d_13 0 0
vd_14 d_14 0 0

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

* a disabled element leaves one nand stack node of its switch drivers with no conducting path, which took
* 21 to 25 newton steps where the other points take 11 to 13; the stack nodes start the search at vss.
* Nets of the extracted block, as they are named there; where a name is missing ngspice warns and goes on
.nodeset v(xdut.x1_0)=0 v(xdut.x1_1)=0 v(xdut.x1_2)=0 v(xdut.x1_3)=0 v(xdut.x1_4)=0 v(xdut.x2_0)=0 v(xdut.x2_1)=0 v(xdut.x2_2)=0 v(xdut.x2_3)=0 v(xdut.x2_4)=0
.nodeset v(xdut.x1_5)=0 v(xdut.x1_6)=0 v(xdut.x1_7)=0 v(xdut.x1_8)=0 v(xdut.x1_9)=0 v(xdut.x2_5)=0 v(xdut.x2_6)=0 v(xdut.x2_7)=0 v(xdut.x2_8)=0 v(xdut.x2_9)=0
.nodeset v(xdut.x1_10)=0 v(xdut.x1_11)=0 v(xdut.x1_12)=0 v(xdut.x1_13)=0 v(xdut.x1_14)=0 v(xdut.x2_10)=0 v(xdut.x2_11)=0 v(xdut.x2_12)=0 v(xdut.x2_13)=0 v(xdut.x2_14)=0

.control
set numdgt = 12
set wr_singlescale
set appendwrite
let supply = @vvdd[dc]
set supply = "$&supply"

* cold at the top supply, newton never converges from the zero start on the kit's nfet_01v8 with its gate at vdd,
* and every point falls back to gmin stepping after 100 iterations; noopiter goes there at once and halves the run
if $temp < 0
  if $supply > 1.85
    option noopiter
  end
end

echo "code disabled i_outp i_outn" > elements.dat

* thermometer codes, every element enabled
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    if $k < $code
      alter vd_$k dc = $supply
    else
      alter vd_$k dc = 0
    end
  end
  op
  let point = $code
  let disabled = -1
  let i_outp = i(voutp)
  let i_outn = i(voutn)
  setscale point
  wrdata elements.dat disabled i_outp i_outn
  destroy all
end

* elements 0 to 7 are removed at code 12 and 8 to 14 at code 3, inside the code ranges of the two calibration offsets
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  if $k < 8
    set code = 12
  else
    set code = 3
  end
  foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    if $j < $code
      alter vd_$j dc = $supply
    else
      alter vd_$j dc = 0
    end
  end
  alter ven_$k dc = 0
  op
  let point = $code
  let disabled = $k
  let i_outp = i(voutp)
  let i_outn = i(voutn)
  setscale point
  wrdata elements.dat disabled i_outp i_outn
  destroy all
  alter ven_$k dc = $supply
end
.endc
.end
