# written by the hoist-charge generator (ecrl/schematic.py)
v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ecrl_tap} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=VGND}
C {iopin.sym} 0 40 0 0 {name=p2 lab=VPWR}
