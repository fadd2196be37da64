* stand-ins with no kit models. each rail of ecrl_buf_1 is PC times its input over vdd, each of
* ecrl_buf_2 PC squared times its input over vdd squared, and PC drives 100 kOhm in each
.subckt ecrl_buf_1 A A_N PC VGND VNB VPB VPWR X X_N
Bx X VGND v=v(PC)*v(A)/1.8
Bxn X_N VGND v=v(PC)*v(A_N)/1.8
Rload PC VGND 100k
Cx X VGND 1f
.ends ecrl_buf_1
.subckt ecrl_buf_2 A A_N PC VGND VNB VPB VPWR X X_N
Bx X VGND v=v(PC)*v(PC)*v(A)/3.24
Bxn X_N VGND v=v(PC)*v(PC)*v(A_N)/3.24
Rload PC VGND 100k
Cx X VGND 2f
.ends ecrl_buf_2
