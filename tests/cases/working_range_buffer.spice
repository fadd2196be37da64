* ecrl_buf_1 at the narrowest legal widths, without parasitics
.subckt ecrl_buf_1 A A_N PC VGND VNB VPB VPWR X X_N
X0 X_N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 X A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 X X_N PC VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X3 X_N X PC VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends ecrl_buf_1
