* ecrl_buf_1 as xschem writes it, every device at 0.42 um, W on a continuation line for one
.subckt ecrl_buf_1 A A_N PC VGND VNB VPB VPWR X X_N
XMP_X X X_N PC VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' sa=0 sb=0 sd=0 mult=1 m=1
XMP_X_N X_N X PC VPB sky130_fd_pr__pfet_01v8 L=0.15
+ W=0.42 nf=1 mult=1 m=1
XMN_X_N_1 X_N A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 m=1
XMN_X_1 X A_N VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 m=1
.ends
