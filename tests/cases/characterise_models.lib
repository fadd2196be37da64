* empty stand-in for the kit's combined models, one section for each process
.lib tt
.endl tt
.lib ss
.endl ss
