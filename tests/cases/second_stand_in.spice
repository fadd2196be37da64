* stand-in for ecrl_buf_1 with no kit models: each rail is PC times its input over vdd, and PC drives 100 kOhm
.subckt ecrl_buf_1 A A_N PC VGND VNB VPB VPWR X X_N
Bx X VGND v=v(PC)*v(A)/1.8
Bxn X_N VGND v=v(PC)*v(A_N)/1.8
Rload PC VGND 100k
Cx X VGND 1f
.ends ecrl_buf_1
