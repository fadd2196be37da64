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
B 4 -80 -60 80 60 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -80 0 0 0.2 0.2 {}
L 4 0 80 0 60 {}
T {VGND} 0 42 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 77.5 2.5 82.5 {name=VGND dir=inout}
L 4 0 -80 0 -60 {}
T {VPWR} 0 -54 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 -82.5 2.5 -77.5 {name=VPWR dir=inout}
