* stand-ins with no kit models. each rail of ecrl_buf_1 is PC times its input over vdd, each of
* ecrl_buf_2 PC squared times its input over vdd squared, each gate's rail PC times its function of the
* input rails over vdd, with & as the lower rail and | as the higher, and PC drives 100 kOhm in each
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
.subckt ecrl_and2_1 A A_N B B_N PC VGND VNB VPB VPWR X X_N
Bx X VGND v=v(PC)*min(v(A),v(B))/1.8
Bxn X_N VGND v=v(PC)*max(v(A_N),v(B_N))/1.8
Rload PC VGND 100k
Cx X VGND 1e-15
.ends ecrl_and2_1
.subckt ecrl_ao21_1 A1 A1_N A2 A2_N B1 B1_N PC VGND VNB VPB VPWR X X_N
Bx X VGND v=v(PC)*max(min(v(A1),v(A2)),v(B1))/1.8
Bxn X_N VGND v=v(PC)*min(max(v(A1_N),v(A2_N)),v(B1_N))/1.8
Rload PC VGND 100k
Cx X VGND 1e-15
.ends ecrl_ao21_1
