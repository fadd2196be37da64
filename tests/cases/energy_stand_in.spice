* stand-in for ecrl_buf_1 with no kit models: PC drives 100 kOhm, so a cycle draws vdd^2/R for 5/3 of a quarter
.subckt ecrl_buf_1 A A_N PC VGND VNB VPB VPWR X X_N
Rload PC VGND 100k
Rx A X 1k
Rxn A_N X_N 1k
.ends ecrl_buf_1
.subckt ecrl_buf_2 A A_N PC VGND VNB VPB VPWR X X_N
Rload PC VGND 100k
Rx A X 1k
Rxn A_N X_N 1k
.ends ecrl_buf_2
.subckt ecrl_and2_1 A A_N B B_N PC VGND VNB VPB VPWR X X_N
Rload PC VGND 100k
Rx A X 1k
Rxn A_N X_N 1k
.ends ecrl_and2_1
.subckt ecrl_ao21_1 A1 A1_N A2 A2_N B1 B1_N PC VGND VNB VPB VPWR X X_N
Rload PC VGND 100k
Rx A1 X 1k
Rxn A1_N X_N 1k
.ends ecrl_ao21_1
