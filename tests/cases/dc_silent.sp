* dc deck that runs cleanly and writes no data
r1 a 0 1k
v1 a 0 1
.control
op
.endc
.end
