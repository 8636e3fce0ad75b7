* switch_pair, written by sielay.build from specs/switch_pair.yaml; do not edit
.subckt switch_pair s d1 d2 g1 g2 vdd
XMpair_0 d1 vdd d1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.5 l=0.35
XMpair_1 d1 g1 s vdd sky130_fd_pr__pfet_01v8_lvt w=5.5 l=0.35
XMpair_2 s g2 d2 vdd sky130_fd_pr__pfet_01v8_lvt w=5.5 l=0.35
XMpair_3 d2 g2 s vdd sky130_fd_pr__pfet_01v8_lvt w=5.5 l=0.35
XMpair_4 s g1 d1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.5 l=0.35
XMpair_5 d1 vdd d1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.5 l=0.35
.ends switch_pair
