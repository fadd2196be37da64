* stand-in nfet whose subcircuit is never closed
.lib tt
.option scale=1.0u
.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
msky130_fd_pr__nfet_01v8 d g s b nstand_model l={l} w={w} nf={nf}
.endl tt
