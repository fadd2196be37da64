* two-input cell with an inner pull-down node, for the dissipation lines
.subckt ecrl_and2_1 A A_N B B_N PC VGND VNB VPB VPWR X X_N
X0 X_N A inner VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 inner B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 X A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 X B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 PC X_N X VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X5 X_N X PC VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Cw0 X X_N 1e-16
.ends ecrl_and2_1
