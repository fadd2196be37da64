* stand-in nfet whose bin card gives its upper width edge in words
.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l=1 w=1 nf=1
msky130_fd_pr__nfet_01v8 d g s b nstand_model l={l} w={w} nf={nf}
.ends

.model nstand_model.1 nmos
+ level=54 lmin=1.5e-7 lmax=1e-6
+ wmin=4.2e-7 wmax=five
