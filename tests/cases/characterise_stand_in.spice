* stand-in for ecrl_buf_1 with no kit models: 100 kOhm from PC to each output and from each
* output to VGND, 1 MOhm from VPWR to VGND, and 1 fF on each input rail
.subckt ecrl_buf_1 A A_N PC VGND VNB VPB VPWR X X_N
rpx PC X 100k
rxg X VGND 100k
rpxn PC X_N 100k
rxng X_N VGND 100k
rwell VPWR VGND 1meg
ca A VGND 1f
can A_N VGND 1f
.ends ecrl_buf_1
