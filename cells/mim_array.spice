* mim_array, written by sielay.build from specs/mim_array.yaml; do not edit
.subckt mim_array ta ba tb bb vss
XD_0 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD_1 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD_2 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD_3 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD_4 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD_5 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD_6 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCb_0 tb bb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCa_0 ta ba sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCa_1 ta ba sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCb_1 tb bb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD_7 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD_8 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCa_2 ta ba sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCb_2 tb bb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCb_3 tb bb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCa_3 ta ba sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD_9 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD_10 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD_11 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD_12 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD_13 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD_14 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD_15 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends mim_array
