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
B 4 -100 -160 100 160 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} -100 -180 0 0 0.2 0.2 {}
L 4 -120 -100 -100 -100 {}
T {A1} -95 -106 0 0 0.2 0.2 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=A1 dir=in}
L 4 -120 -60 -100 -60 {}
T {A1_N} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=A1_N dir=in}
L 4 -120 -20 -100 -20 {}
T {A2} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=A2 dir=in}
L 4 -120 20 -100 20 {}
T {A2_N} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=A2_N dir=in}
L 4 -120 60 -100 60 {}
T {B1} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=B1 dir=in}
L 4 -120 100 -100 100 {}
T {B1_N} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=B1_N dir=in}
L 4 -40 -180 -40 -160 {}
T {PC} -40 -154 0 0 0.2 0.2 {hcenter=true}
B 5 -42.5 -182.5 -37.5 -177.5 {name=PC dir=inout}
L 4 -20 180 -20 160 {}
T {VGND} -20 142 0 0 0.2 0.2 {hcenter=true}
B 5 -22.5 177.5 -17.5 182.5 {name=VGND dir=inout}
L 4 20 180 20 160 {}
T {VNB} 20 142 0 0 0.2 0.2 {hcenter=true}
B 5 17.5 177.5 22.5 182.5 {name=VNB dir=inout}
L 4 0 -180 0 -160 {}
T {VPB} 0 -154 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 -182.5 2.5 -177.5 {name=VPB dir=inout}
L 4 40 -180 40 -160 {}
T {VPWR} 40 -154 0 0 0.2 0.2 {hcenter=true}
B 5 37.5 -182.5 42.5 -177.5 {name=VPWR dir=inout}
L 4 120 -20 100 -20 {}
T {X} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=X dir=out}
L 4 120 20 100 20 {}
T {X_N} 95 14 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=X_N dir=out}
