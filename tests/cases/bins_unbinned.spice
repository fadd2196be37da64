* stand-in nfet whose model has one card and no bins
.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l=1 w=1 nf=1
msky130_fd_pr__nfet_01v8 d g s b nstand_model l={l} w={w} nf={nf}
.ends

.model nstand_model nmos level=54
