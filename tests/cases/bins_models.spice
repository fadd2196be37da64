* stand-in nfet whose width bins leave a gap from 0.55 to 1 um at L 0.15 to 1 um
.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l=1 w=1 nf=1
msky130_fd_pr__nfet_01v8 d g s b nstand_model l={l} w={w} nf={nf}
.ends

.model nstand_model.1 nmos
+ level=54 lmin=1.5e-7 lmax=1e-6
+ wmin=4.2e-7 wmax=5.5e-7
.model nstand_model.2 nmos
+ level=54 lmin=1.5e-7 lmax=1e-6
+ wmin=1e-6 wmax=3e-6
