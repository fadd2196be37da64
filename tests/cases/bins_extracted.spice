* ecrl_buf_1 as Magic extracts it, lower-case w and l, no nf, one nfet at 0.41 um
.subckt ecrl_buf_1 A A_N PC VGND VNB VPB VPWR X X_N
X0 X_N A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.0693 ps=0.75 w=0.41 l=0.15
X1 VGND A_N X VNB sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.1218 ps=1.42 w=0.42 l=0.15
X2 PC X_N X VPB sky130_fd_pr__pfet_01v8 ad=0.0693 pd=0.75 as=0.1218 ps=1.42 w=0.42 l=0.15
X3 X_N X PC VPB sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.0693 ps=0.75 w=0.42 l=0.15
Cw0 A A_N 2.129e-17
.ends ecrl_buf_1
