# written by the hoist-charge generator (ecrl/schematic.py)
v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -120 100 120 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} -100 -140 0 0 0.2 0.2 {}
L 4 -120 -60 -100 -60 {}
T {A} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=A dir=in}
L 4 -120 -20 -100 -20 {}
T {A_N} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=A_N dir=in}
L 4 -120 20 -100 20 {}
T {B} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=B dir=in}
L 4 -120 60 -100 60 {}
T {B_N} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=B_N dir=in}
L 4 -40 -140 -40 -120 {}
T {PC} -40 -114 0 0 0.2 0.2 {hcenter=true}
B 5 -42.5 -142.5 -37.5 -137.5 {name=PC dir=inout}
L 4 -20 140 -20 120 {}
T {VGND} -20 102 0 0 0.2 0.2 {hcenter=true}
B 5 -22.5 137.5 -17.5 142.5 {name=VGND dir=inout}
L 4 20 140 20 120 {}
T {VNB} 20 102 0 0 0.2 0.2 {hcenter=true}
B 5 17.5 137.5 22.5 142.5 {name=VNB dir=inout}
L 4 0 -140 0 -120 {}
T {VPB} 0 -114 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 -142.5 2.5 -137.5 {name=VPB dir=inout}
L 4 40 -140 40 -120 {}
T {VPWR} 40 -114 0 0 0.2 0.2 {hcenter=true}
B 5 37.5 -142.5 42.5 -137.5 {name=VPWR dir=inout}
L 4 120 -20 100 -20 {}
T {X} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=X dir=out}
L 4 120 20 100 20 {}
T {X_N} 95 14 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=X_N dir=out}
