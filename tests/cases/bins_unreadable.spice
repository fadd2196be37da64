* one nfet whose width is an expression, which the model-bin check cannot read
.param width=0.42
XMN_X_N_1 X_N A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W={width} nf=1
