* feedback_dac, written by sielay.build from specs/feedback_dac.yaml; do not edit
.subckt feedback_dac d_0 d_1 d_2 d_3 d_4 d_5 d_6 d_7 d_8 d_9 d_10 d_11 d_12 d_13 d_14 en_0 en_1 en_2 en_3 en_4 en_5 en_6 en_7 en_8 en_9 en_10 en_11 en_12 en_13 en_14 outp outn vrefp vrefm vcm vdd vss
XRdummy_0 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrp_0_0 vrefp rp_0_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrp_0_1 rp_0_1 np_0 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrm_14_0 vrefm rm_14_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrm_14_1 rm_14_1 nm_14 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrp_1_0 vrefp rp_1_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrp_1_1 rp_1_1 np_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrm_13_0 vrefm rm_13_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrm_13_1 rm_13_1 nm_13 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrp_2_0 vrefp rp_2_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrp_2_1 rp_2_1 np_2 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrm_12_0 vrefm rm_12_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrm_12_1 rm_12_1 nm_12 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrp_3_0 vrefp rp_3_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrp_3_1 rp_3_1 np_3 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrm_11_0 vrefm rm_11_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrm_11_1 rm_11_1 nm_11 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrp_4_0 vrefp rp_4_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrp_4_1 rp_4_1 np_4 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrm_10_0 vrefm rm_10_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrm_10_1 rm_10_1 nm_10 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrp_5_0 vrefp rp_5_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrp_5_1 rp_5_1 np_5 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrm_9_0 vrefm rm_9_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrm_9_1 rm_9_1 nm_9 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrp_6_0 vrefp rp_6_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrp_6_1 rp_6_1 np_6 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrm_8_0 vrefm rm_8_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrm_8_1 rm_8_1 nm_8 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrp_7_0 vrefp rp_7_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrp_7_1 rp_7_1 np_7 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrm_7_0 vrefm rm_7_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrm_7_1 rm_7_1 nm_7 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrp_8_0 vrefp rp_8_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrp_8_1 rp_8_1 np_8 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrm_6_0 vrefm rm_6_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrm_6_1 rm_6_1 nm_6 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrp_9_0 vrefp rp_9_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrp_9_1 rp_9_1 np_9 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrm_5_0 vrefm rm_5_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrm_5_1 rm_5_1 nm_5 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrp_10_0 vrefp rp_10_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrp_10_1 rp_10_1 np_10 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrm_4_0 vrefm rm_4_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrm_4_1 rm_4_1 nm_4 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrp_11_0 vrefp rp_11_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrp_11_1 rp_11_1 np_11 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrm_3_0 vrefm rm_3_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrm_3_1 rm_3_1 nm_3 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrp_12_0 vrefp rp_12_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrp_12_1 rp_12_1 np_12 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrm_2_0 vrefm rm_2_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrm_2_1 rm_2_1 nm_2 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrp_13_0 vrefp rp_13_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrp_13_1 rp_13_1 np_13 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrm_1_0 vrefm rm_1_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrm_1_1 rm_1_1 nm_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrp_14_0 vrefp rp_14_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrp_14_1 rp_14_1 np_14 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrm_0_0 vrefm rm_0_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRrm_0_1 rm_0_1 nm_0 vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XRdummy_1 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=507
XCrp_0 np_0 rp_0_1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=2
XCrm_0 nm_0 rm_0_1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=2
XCrp_1 np_1 rp_1_1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=2
XCrm_1 nm_1 rm_1_1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=2
XCrp_2 np_2 rp_2_1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=2
XCrm_2 nm_2 rm_2_1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=2
XCrp_3 np_3 rp_3_1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=2
XCrm_3 nm_3 rm_3_1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=2
XCrp_4 np_4 rp_4_1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=2
XCrm_4 nm_4 rm_4_1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=2
XCrp_5 np_5 rp_5_1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=2
XCrm_5 nm_5 rm_5_1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=2
XCrp_6 np_6 rp_6_1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=2
XCrm_6 nm_6 rm_6_1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=2
XCrp_7 np_7 rp_7_1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=2
XCrm_7 nm_7 rm_7_1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=2
XCrp_8 np_8 rp_8_1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=2
XCrm_8 nm_8 rm_8_1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=2
XCrp_9 np_9 rp_9_1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=2
XCrm_9 nm_9 rm_9_1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=2
XCrp_10 np_10 rp_10_1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=2
XCrm_10 nm_10 rm_10_1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=2
XCrp_11 np_11 rp_11_1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=2
XCrm_11 nm_11 rm_11_1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=2
XCrp_12 np_12 rp_12_1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=2
XCrm_12 nm_12 rm_12_1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=2
XCrp_13 np_13 rp_13_1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=2
XCrm_13 nm_13 rm_13_1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=2
XCrp_14 np_14 rp_14_1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=2
XCrm_14 nm_14 rm_14_1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=2
XMsteer_p_0_0 outp vdd outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_0_1 outp gp_0 np_0 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_0_2 np_0 gn_0 outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_0_3 outn gn_0 np_0 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_0_4 np_0 gp_0 outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_0_5 outp vdd outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_0_0 outn vdd outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_0_1 outn gp_0 nm_0 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_0_2 nm_0 gn_0 outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_0_3 outp gn_0 nm_0 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_0_4 nm_0 gp_0 outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_0_5 outn vdd outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMdump_0_0 np_0 en_0 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XMdump_0_1 vcm en_0 nm_0 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XMinv_p_0_0 vdd d_0 db_0 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgp_pa_0_0 vdd d_0 gp_0 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgp_pb_0_0 gp_0 en_0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgn_pa_0_0 vdd db_0 gn_0 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgn_pb_0_0 gn_0 en_0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMinv_n_0_0 vss d_0 db_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgp_na_0_0 gp_0 d_0 _x1_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgp_nb_0_0 _x1_0 en_0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgn_na_0_0 gn_0 db_0 _x2_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgn_nb_0_0 _x2_0 en_0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMsteer_p_1_0 outp vdd outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_1_1 outp gp_1 np_1 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_1_2 np_1 gn_1 outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_1_3 outn gn_1 np_1 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_1_4 np_1 gp_1 outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_1_5 outp vdd outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_1_0 outn vdd outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_1_1 outn gp_1 nm_1 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_1_2 nm_1 gn_1 outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_1_3 outp gn_1 nm_1 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_1_4 nm_1 gp_1 outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_1_5 outn vdd outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMdump_1_0 np_1 en_1 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XMdump_1_1 vcm en_1 nm_1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XMinv_p_1_0 vdd d_1 db_1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgp_pa_1_0 vdd d_1 gp_1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgp_pb_1_0 gp_1 en_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgn_pa_1_0 vdd db_1 gn_1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgn_pb_1_0 gn_1 en_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMinv_n_1_0 vss d_1 db_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgp_na_1_0 gp_1 d_1 _x1_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgp_nb_1_0 _x1_1 en_1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgn_na_1_0 gn_1 db_1 _x2_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgn_nb_1_0 _x2_1 en_1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMsteer_p_2_0 outp vdd outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_2_1 outp gp_2 np_2 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_2_2 np_2 gn_2 outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_2_3 outn gn_2 np_2 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_2_4 np_2 gp_2 outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_2_5 outp vdd outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_2_0 outn vdd outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_2_1 outn gp_2 nm_2 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_2_2 nm_2 gn_2 outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_2_3 outp gn_2 nm_2 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_2_4 nm_2 gp_2 outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_2_5 outn vdd outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMdump_2_0 np_2 en_2 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XMdump_2_1 vcm en_2 nm_2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XMinv_p_2_0 vdd d_2 db_2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgp_pa_2_0 vdd d_2 gp_2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgp_pb_2_0 gp_2 en_2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgn_pa_2_0 vdd db_2 gn_2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgn_pb_2_0 gn_2 en_2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMinv_n_2_0 vss d_2 db_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgp_na_2_0 gp_2 d_2 _x1_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgp_nb_2_0 _x1_2 en_2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgn_na_2_0 gn_2 db_2 _x2_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgn_nb_2_0 _x2_2 en_2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMsteer_p_3_0 outp vdd outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_3_1 outp gp_3 np_3 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_3_2 np_3 gn_3 outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_3_3 outn gn_3 np_3 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_3_4 np_3 gp_3 outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_3_5 outp vdd outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_3_0 outn vdd outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_3_1 outn gp_3 nm_3 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_3_2 nm_3 gn_3 outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_3_3 outp gn_3 nm_3 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_3_4 nm_3 gp_3 outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_3_5 outn vdd outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMdump_3_0 np_3 en_3 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XMdump_3_1 vcm en_3 nm_3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XMinv_p_3_0 vdd d_3 db_3 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgp_pa_3_0 vdd d_3 gp_3 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgp_pb_3_0 gp_3 en_3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgn_pa_3_0 vdd db_3 gn_3 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgn_pb_3_0 gn_3 en_3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMinv_n_3_0 vss d_3 db_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgp_na_3_0 gp_3 d_3 _x1_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgp_nb_3_0 _x1_3 en_3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgn_na_3_0 gn_3 db_3 _x2_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgn_nb_3_0 _x2_3 en_3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMsteer_p_4_0 outp vdd outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_4_1 outp gp_4 np_4 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_4_2 np_4 gn_4 outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_4_3 outn gn_4 np_4 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_4_4 np_4 gp_4 outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_4_5 outp vdd outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_4_0 outn vdd outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_4_1 outn gp_4 nm_4 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_4_2 nm_4 gn_4 outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_4_3 outp gn_4 nm_4 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_4_4 nm_4 gp_4 outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_4_5 outn vdd outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMdump_4_0 np_4 en_4 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XMdump_4_1 vcm en_4 nm_4 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XMinv_p_4_0 vdd d_4 db_4 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgp_pa_4_0 vdd d_4 gp_4 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgp_pb_4_0 gp_4 en_4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgn_pa_4_0 vdd db_4 gn_4 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgn_pb_4_0 gn_4 en_4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMinv_n_4_0 vss d_4 db_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgp_na_4_0 gp_4 d_4 _x1_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgp_nb_4_0 _x1_4 en_4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgn_na_4_0 gn_4 db_4 _x2_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgn_nb_4_0 _x2_4 en_4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMsteer_p_5_0 outp vdd outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_5_1 outp gp_5 np_5 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_5_2 np_5 gn_5 outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_5_3 outn gn_5 np_5 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_5_4 np_5 gp_5 outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_5_5 outp vdd outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_5_0 outn vdd outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_5_1 outn gp_5 nm_5 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_5_2 nm_5 gn_5 outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_5_3 outp gn_5 nm_5 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_5_4 nm_5 gp_5 outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_5_5 outn vdd outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMdump_5_0 np_5 en_5 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XMdump_5_1 vcm en_5 nm_5 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XMinv_p_5_0 vdd d_5 db_5 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgp_pa_5_0 vdd d_5 gp_5 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgp_pb_5_0 gp_5 en_5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgn_pa_5_0 vdd db_5 gn_5 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgn_pb_5_0 gn_5 en_5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMinv_n_5_0 vss d_5 db_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgp_na_5_0 gp_5 d_5 _x1_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgp_nb_5_0 _x1_5 en_5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgn_na_5_0 gn_5 db_5 _x2_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgn_nb_5_0 _x2_5 en_5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMsteer_p_6_0 outp vdd outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_6_1 outp gp_6 np_6 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_6_2 np_6 gn_6 outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_6_3 outn gn_6 np_6 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_6_4 np_6 gp_6 outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_6_5 outp vdd outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_6_0 outn vdd outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_6_1 outn gp_6 nm_6 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_6_2 nm_6 gn_6 outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_6_3 outp gn_6 nm_6 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_6_4 nm_6 gp_6 outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_6_5 outn vdd outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMdump_6_0 np_6 en_6 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XMdump_6_1 vcm en_6 nm_6 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XMinv_p_6_0 vdd d_6 db_6 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgp_pa_6_0 vdd d_6 gp_6 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgp_pb_6_0 gp_6 en_6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgn_pa_6_0 vdd db_6 gn_6 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgn_pb_6_0 gn_6 en_6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMinv_n_6_0 vss d_6 db_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgp_na_6_0 gp_6 d_6 _x1_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgp_nb_6_0 _x1_6 en_6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgn_na_6_0 gn_6 db_6 _x2_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgn_nb_6_0 _x2_6 en_6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMsteer_p_7_0 outp vdd outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_7_1 outp gp_7 np_7 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_7_2 np_7 gn_7 outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_7_3 outn gn_7 np_7 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_7_4 np_7 gp_7 outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_7_5 outp vdd outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_7_0 outn vdd outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_7_1 outn gp_7 nm_7 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_7_2 nm_7 gn_7 outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_7_3 outp gn_7 nm_7 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_7_4 nm_7 gp_7 outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_7_5 outn vdd outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMdump_7_0 np_7 en_7 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XMdump_7_1 vcm en_7 nm_7 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XMinv_p_7_0 vdd d_7 db_7 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgp_pa_7_0 vdd d_7 gp_7 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgp_pb_7_0 gp_7 en_7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgn_pa_7_0 vdd db_7 gn_7 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgn_pb_7_0 gn_7 en_7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMinv_n_7_0 vss d_7 db_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgp_na_7_0 gp_7 d_7 _x1_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgp_nb_7_0 _x1_7 en_7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgn_na_7_0 gn_7 db_7 _x2_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgn_nb_7_0 _x2_7 en_7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMsteer_p_8_0 outp vdd outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_8_1 outp gp_8 np_8 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_8_2 np_8 gn_8 outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_8_3 outn gn_8 np_8 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_8_4 np_8 gp_8 outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_8_5 outp vdd outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_8_0 outn vdd outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_8_1 outn gp_8 nm_8 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_8_2 nm_8 gn_8 outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_8_3 outp gn_8 nm_8 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_8_4 nm_8 gp_8 outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_8_5 outn vdd outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMdump_8_0 np_8 en_8 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XMdump_8_1 vcm en_8 nm_8 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XMinv_p_8_0 vdd d_8 db_8 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgp_pa_8_0 vdd d_8 gp_8 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgp_pb_8_0 gp_8 en_8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgn_pa_8_0 vdd db_8 gn_8 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgn_pb_8_0 gn_8 en_8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMinv_n_8_0 vss d_8 db_8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgp_na_8_0 gp_8 d_8 _x1_8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgp_nb_8_0 _x1_8 en_8 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgn_na_8_0 gn_8 db_8 _x2_8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgn_nb_8_0 _x2_8 en_8 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMsteer_p_9_0 outp vdd outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_9_1 outp gp_9 np_9 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_9_2 np_9 gn_9 outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_9_3 outn gn_9 np_9 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_9_4 np_9 gp_9 outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_9_5 outp vdd outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_9_0 outn vdd outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_9_1 outn gp_9 nm_9 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_9_2 nm_9 gn_9 outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_9_3 outp gn_9 nm_9 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_9_4 nm_9 gp_9 outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_9_5 outn vdd outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMdump_9_0 np_9 en_9 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XMdump_9_1 vcm en_9 nm_9 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XMinv_p_9_0 vdd d_9 db_9 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgp_pa_9_0 vdd d_9 gp_9 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgp_pb_9_0 gp_9 en_9 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgn_pa_9_0 vdd db_9 gn_9 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgn_pb_9_0 gn_9 en_9 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMinv_n_9_0 vss d_9 db_9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgp_na_9_0 gp_9 d_9 _x1_9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgp_nb_9_0 _x1_9 en_9 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgn_na_9_0 gn_9 db_9 _x2_9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgn_nb_9_0 _x2_9 en_9 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMsteer_p_10_0 outp vdd outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_10_1 outp gp_10 np_10 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_10_2 np_10 gn_10 outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_10_3 outn gn_10 np_10 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_10_4 np_10 gp_10 outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_10_5 outp vdd outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_10_0 outn vdd outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_10_1 outn gp_10 nm_10 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_10_2 nm_10 gn_10 outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_10_3 outp gn_10 nm_10 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_10_4 nm_10 gp_10 outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_10_5 outn vdd outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMdump_10_0 np_10 en_10 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XMdump_10_1 vcm en_10 nm_10 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XMinv_p_10_0 vdd d_10 db_10 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgp_pa_10_0 vdd d_10 gp_10 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgp_pb_10_0 gp_10 en_10 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgn_pa_10_0 vdd db_10 gn_10 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgn_pb_10_0 gn_10 en_10 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMinv_n_10_0 vss d_10 db_10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgp_na_10_0 gp_10 d_10 _x1_10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgp_nb_10_0 _x1_10 en_10 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgn_na_10_0 gn_10 db_10 _x2_10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgn_nb_10_0 _x2_10 en_10 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMsteer_p_11_0 outp vdd outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_11_1 outp gp_11 np_11 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_11_2 np_11 gn_11 outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_11_3 outn gn_11 np_11 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_11_4 np_11 gp_11 outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_11_5 outp vdd outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_11_0 outn vdd outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_11_1 outn gp_11 nm_11 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_11_2 nm_11 gn_11 outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_11_3 outp gn_11 nm_11 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_11_4 nm_11 gp_11 outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_11_5 outn vdd outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMdump_11_0 np_11 en_11 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XMdump_11_1 vcm en_11 nm_11 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XMinv_p_11_0 vdd d_11 db_11 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgp_pa_11_0 vdd d_11 gp_11 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgp_pb_11_0 gp_11 en_11 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgn_pa_11_0 vdd db_11 gn_11 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgn_pb_11_0 gn_11 en_11 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMinv_n_11_0 vss d_11 db_11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgp_na_11_0 gp_11 d_11 _x1_11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgp_nb_11_0 _x1_11 en_11 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgn_na_11_0 gn_11 db_11 _x2_11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgn_nb_11_0 _x2_11 en_11 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMsteer_p_12_0 outp vdd outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_12_1 outp gp_12 np_12 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_12_2 np_12 gn_12 outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_12_3 outn gn_12 np_12 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_12_4 np_12 gp_12 outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_12_5 outp vdd outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_12_0 outn vdd outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_12_1 outn gp_12 nm_12 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_12_2 nm_12 gn_12 outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_12_3 outp gn_12 nm_12 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_12_4 nm_12 gp_12 outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_12_5 outn vdd outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMdump_12_0 np_12 en_12 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XMdump_12_1 vcm en_12 nm_12 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XMinv_p_12_0 vdd d_12 db_12 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgp_pa_12_0 vdd d_12 gp_12 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgp_pb_12_0 gp_12 en_12 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgn_pa_12_0 vdd db_12 gn_12 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgn_pb_12_0 gn_12 en_12 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMinv_n_12_0 vss d_12 db_12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgp_na_12_0 gp_12 d_12 _x1_12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgp_nb_12_0 _x1_12 en_12 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgn_na_12_0 gn_12 db_12 _x2_12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgn_nb_12_0 _x2_12 en_12 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMsteer_p_13_0 outp vdd outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_13_1 outp gp_13 np_13 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_13_2 np_13 gn_13 outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_13_3 outn gn_13 np_13 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_13_4 np_13 gp_13 outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_13_5 outp vdd outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_13_0 outn vdd outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_13_1 outn gp_13 nm_13 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_13_2 nm_13 gn_13 outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_13_3 outp gn_13 nm_13 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_13_4 nm_13 gp_13 outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_13_5 outn vdd outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMdump_13_0 np_13 en_13 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XMdump_13_1 vcm en_13 nm_13 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XMinv_p_13_0 vdd d_13 db_13 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgp_pa_13_0 vdd d_13 gp_13 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgp_pb_13_0 gp_13 en_13 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgn_pa_13_0 vdd db_13 gn_13 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgn_pb_13_0 gn_13 en_13 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMinv_n_13_0 vss d_13 db_13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgp_na_13_0 gp_13 d_13 _x1_13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgp_nb_13_0 _x1_13 en_13 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgn_na_13_0 gn_13 db_13 _x2_13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgn_nb_13_0 _x2_13 en_13 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMsteer_p_14_0 outp vdd outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_14_1 outp gp_14 np_14 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_14_2 np_14 gn_14 outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_14_3 outn gn_14 np_14 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_14_4 np_14 gp_14 outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_p_14_5 outp vdd outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_14_0 outn vdd outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_14_1 outn gp_14 nm_14 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_14_2 nm_14 gn_14 outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_14_3 outp gn_14 nm_14 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_14_4 nm_14 gp_14 outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMsteer_m_14_5 outn vdd outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XMdump_14_0 np_14 en_14 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XMdump_14_1 vcm en_14 nm_14 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XMinv_p_14_0 vdd d_14 db_14 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgp_pa_14_0 vdd d_14 gp_14 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgp_pb_14_0 gp_14 en_14 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgn_pa_14_0 vdd db_14 gn_14 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMgn_pb_14_0 gn_14 en_14 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMinv_n_14_0 vss d_14 db_14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgp_na_14_0 gp_14 d_14 _x1_14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgp_nb_14_0 _x1_14 en_14 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgn_na_14_0 gn_14 db_14 _x2_14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMgn_nb_14_0 _x2_14 en_14 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
.ends feedback_dac
