on-resistance of the pfet_01v8_lvt steering switch at the inner-node potential

* corner
.param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.param vdd=1.8
.temp 27
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice

* models
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice

* supplies
vvdd vdd 0 {vdd}
vvcm vcm 0 0.9
vgate gate 0 0
vvrefp vrefp 0 1.65

* switches, 1 mV drop
xsw8p0 d8p0 gate vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1
vd8p0 d8p0 0 0.899
xsw8p5 d8p5 gate vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8.5 l=0.35 nf=1
vd8p5 d8p5 0 0.899
xsw9p0 d9p0 gate vcm vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=1
vd9p0 d9p0 0 0.899
xsw9p5 d9p5 gate vcm vdd sky130_fd_pr__pfet_01v8_lvt w=9.5 l=0.35 nf=1
vd9p5 d9p5 0 0.899
xsw10p0 d10p0 gate vcm vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1
vd10p0 d10p0 0 0.899
xsw10p5 d10p5 gate vcm vdd sky130_fd_pr__pfet_01v8_lvt w=10.5 l=0.35 nf=1
vd10p5 d10p5 0 0.899
xsw11p0 d11p0 gate vcm vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=0.35 nf=1
vd11p0 d11p0 0 0.899
xsw11p5 d11p5 gate vcm vdd sky130_fd_pr__pfet_01v8_lvt w=11.5 l=0.35 nf=1
vd11p5 d11p5 0 0.899
xsw12p0 d12p0 gate vcm vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1
vd12p0 d12p0 0 0.899
xsw12p5 d12p5 gate vcm vdd sky130_fd_pr__pfet_01v8_lvt w=12.5 l=0.35 nf=1
vd12p5 d12p5 0 0.899
xsw13p0 d13p0 gate vcm vdd sky130_fd_pr__pfet_01v8_lvt w=13 l=0.35 nf=1
vd13p0 d13p0 0 0.899
xsw13p5 d13p5 gate vcm vdd sky130_fd_pr__pfet_01v8_lvt w=13.5 l=0.35 nf=1
vd13p5 d13p5 0 0.899
xsw14p0 d14p0 gate vcm vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 nf=1
vd14p0 d14p0 0 0.899
xsw14p5 d14p5 gate vcm vdd sky130_fd_pr__pfet_01v8_lvt w=14.5 l=0.35 nf=1
vd14p5 d14p5 0 0.899
xsw15p0 d15p0 gate vcm vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1
vd15p0 d15p0 0 0.899
xsw15p5 d15p5 gate vcm vdd sky130_fd_pr__pfet_01v8_lvt w=15.5 l=0.35 nf=1
vd15p5 d15p5 0 0.899
xsw16p0 d16p0 gate vcm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1
vd16p0 d16p0 0 0.899

* unit resistor, two stripes of 507 um
xrtop vrefp mid 0 sky130_fd_pr__res_xhigh_po_0p69 l=507
xrbottom mid vcm 0 sky130_fd_pr__res_xhigh_po_0p69 l=507

.control
op
let runit = 0.75 / (-i(vvrefp))
echo "runit = $&runit"
foreach tag 8p0 8p5 9p0 9p5 10p0 10p5 11p0 11p5 12p0 12p5 13p0 13p5 14p0 14p5 15p0 15p5 16p0
  let ron = 1m / i(vd$tag)
  echo "ron_w$tag = $&ron"
end
.endc

.end
