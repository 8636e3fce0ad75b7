* resistor_array, written by sielay.build from specs/resistor_array.yaml; do not edit
.subckt resistor_array ta tb mid vss
XRdummy_0 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=20
XRa0_0 ta a0_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=20
XRa0_1 a0_1 na1 vss sky130_fd_pr__res_xhigh_po_0p69 l=20
XRb0_0 tb b0_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=20
XRb0_1 b0_1 nb1 vss sky130_fd_pr__res_xhigh_po_0p69 l=20
XRb1_0 nb1 b1_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=20
XRb1_1 b1_1 nb2 vss sky130_fd_pr__res_xhigh_po_0p69 l=20
XRa1_0 na1 a1_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=20
XRa1_1 a1_1 na2 vss sky130_fd_pr__res_xhigh_po_0p69 l=20
XRb2_0 nb2 b2_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=20
XRb2_1 b2_1 nb3 vss sky130_fd_pr__res_xhigh_po_0p69 l=20
XRa2_0 na2 a2_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=20
XRa2_1 a2_1 na3 vss sky130_fd_pr__res_xhigh_po_0p69 l=20
XRa3_0 na3 a3_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=20
XRa3_1 a3_1 mid vss sky130_fd_pr__res_xhigh_po_0p69 l=20
XRb3_0 nb3 b3_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=20
XRb3_1 b3_1 mid vss sky130_fd_pr__res_xhigh_po_0p69 l=20
XRdummy_1 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=20
.ends resistor_array
