* dac_element, written by sielay.build from specs/dac_element.yaml; do not edit
.subckt dac_element d en outp outn vrefp vrefm vcm vdd vss
XRdummy_0 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrp_0 vrefp rp_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrp_1 rp_1 np vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrm_0 vrefm rm_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrm_1 rm_1 nm vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRdummy_1 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XCrp np rp_1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=2
XCrm nm rm_1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=2
XMsteer_p_0 outp vdd outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_1 outp gp np vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_2 np gn outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_3 outn gn np vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_4 np gp outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_5 outp vdd outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_0 outn vdd outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_1 outn gp nm vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_2 nm gn outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_3 outp gn nm vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_4 nm gp outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_5 outn vdd outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMdump_0 np en vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XMdump_1 vcm en nm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XMinv_p_0 vdd d db vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgp_pa_0 vdd d gp vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgp_pb_0 gp en vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgn_pa_0 vdd db gn vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgn_pb_0 gn en vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMinv_n_0 vss d db vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgp_na_0 gp d _x1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgp_nb_0 _x1 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgn_na_0 gn db _x2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgn_nb_0 _x2 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
.ends dac_element
