# written by the hoist-charge generator (ecrl/schematic.py)
v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ecrl_ao21_1   X = (A1 & A2) | B1} 0 -160 0 0 0.4 0.4 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=A1}
C {ipin.sym} 0 40 0 0 {name=p2 lab=A1_N}
C {ipin.sym} 0 80 0 0 {name=p3 lab=A2}
C {ipin.sym} 0 120 0 0 {name=p4 lab=A2_N}
C {ipin.sym} 0 160 0 0 {name=p5 lab=B1}
C {ipin.sym} 0 200 0 0 {name=p6 lab=B1_N}
C {iopin.sym} 0 240 0 0 {name=p7 lab=PC}
C {iopin.sym} 0 280 0 0 {name=p8 lab=VGND}
C {iopin.sym} 0 320 0 0 {name=p9 lab=VNB}
C {iopin.sym} 0 360 0 0 {name=p10 lab=VPB}
C {iopin.sym} 0 400 0 0 {name=p11 lab=VPWR}
C {opin.sym} 0 440 0 0 {name=p12 lab=X}
C {opin.sym} 0 480 0 0 {name=p13 lab=X_N}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP_X L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l1 lab=X}
C {lab_pin.sym} 380 0 0 0 {name=l2 lab=X_N}
C {lab_pin.sym} 420 -30 0 1 {name=l3 lab=PC}
C {lab_pin.sym} 420 0 0 1 {name=l4 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP_X_N L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l5 lab=X_N}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=X}
C {lab_pin.sym} 620 -30 0 1 {name=l7 lab=PC}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MN_X_N_1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l9 lab=X_N}
C {lab_pin.sym} 380 200 0 0 {name=l10 lab=A1}
C {lab_pin.sym} 420 230 0 1 {name=l11 lab=X_N_1}
C {lab_pin.sym} 420 200 0 1 {name=l12 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN_X_N_2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l13 lab=X_N_1}
C {lab_pin.sym} 580 200 0 0 {name=l14 lab=A2}
C {lab_pin.sym} 620 230 0 1 {name=l15 lab=VGND}
C {lab_pin.sym} 620 200 0 1 {name=l16 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MN_X_N_3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l17 lab=X_N}
C {lab_pin.sym} 780 200 0 0 {name=l18 lab=B1}
C {lab_pin.sym} 820 230 0 1 {name=l19 lab=VGND}
C {lab_pin.sym} 820 200 0 1 {name=l20 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MN_X_1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l21 lab=X}
C {lab_pin.sym} 380 400 0 0 {name=l22 lab=A1_N}
C {lab_pin.sym} 420 430 0 1 {name=l23 lab=X_1}
C {lab_pin.sym} 420 400 0 1 {name=l24 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MN_X_2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l25 lab=X}
C {lab_pin.sym} 580 400 0 0 {name=l26 lab=A2_N}
C {lab_pin.sym} 620 430 0 1 {name=l27 lab=X_1}
C {lab_pin.sym} 620 400 0 1 {name=l28 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MN_X_3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l29 lab=X_1}
C {lab_pin.sym} 780 400 0 0 {name=l30 lab=B1_N}
C {lab_pin.sym} 820 430 0 1 {name=l31 lab=VGND}
C {lab_pin.sym} 820 400 0 1 {name=l32 lab=VNB}
