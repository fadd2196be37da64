* dc study of the ecrl cells: differential sweeps both ways, rest and crowbar current, PC held at vdd

* signoff runs ngspice in HSPICE compatibility, where dc solves each point afresh instead of from the
* point before, so a sweep alone cannot keep a latch on its branch
* each pair therefore drives two copies of its cell, started low and high by .nodeset, and reads each
* copy from the sweep in its own direction, which plain ngspice follows the same way

* supplies
vpwr vpwr 0 {vdd}
vmid mid 0 {vdd/2}
.csparam rail={vdd}
.csparam span={2*vdd}

* ecrl_buf_1, pair A
xbuf_1_up buf_1_a buf_1_a_n buf_1_up_pc 0 0 vpwr vpwr buf_1_up_x buf_1_up_x_n ecrl_buf_1
xbuf_1_down buf_1_a buf_1_a_n buf_1_down_pc 0 0 vpwr vpwr buf_1_down_x buf_1_down_x_n ecrl_buf_1
vbuf_1_up_pc buf_1_up_pc 0 {vdd}
vbuf_1_down_pc buf_1_down_pc 0 {vdd}
vbuf_1_a buf_1_da 0 0
ebuf_1_a buf_1_a mid buf_1_da 0 0.5
ebuf_1_a_n buf_1_a_n mid buf_1_da 0 -0.5
.nodeset v(buf_1_up_x)=0 v(buf_1_up_x_n)={vdd} v(buf_1_down_x)={vdd} v(buf_1_down_x_n)=0

* ecrl_buf_2, pair A
xbuf_2_up buf_2_a buf_2_a_n buf_2_up_pc 0 0 vpwr vpwr buf_2_up_x buf_2_up_x_n ecrl_buf_2
xbuf_2_down buf_2_a buf_2_a_n buf_2_down_pc 0 0 vpwr vpwr buf_2_down_x buf_2_down_x_n ecrl_buf_2
vbuf_2_up_pc buf_2_up_pc 0 {vdd}
vbuf_2_down_pc buf_2_down_pc 0 {vdd}
vbuf_2_a buf_2_da 0 0
ebuf_2_a buf_2_a mid buf_2_da 0 0.5
ebuf_2_a_n buf_2_a_n mid buf_2_da 0 -0.5
.nodeset v(buf_2_up_x)=0 v(buf_2_up_x_n)={vdd} v(buf_2_down_x)={vdd} v(buf_2_down_x_n)=0

.control
set wr_singlescale
set wr_vecnames

* a cell with more than one pair adds a sweep of every pair together, named all, for its crowbar
* current, and may spread its rest vectors over several files CELL_rest*.dat

* ecrl_buf_1
dc vbuf_1_a -$&rail $&rail 0.002
let vd = v(buf_1_a) - v(buf_1_a_n)
let vo = v(buf_1_up_x) - v(buf_1_up_x_n)
let ipc = -i(vbuf_1_up_pc)
wrdata ecrl_buf_1_a_up.dat vd vo ipc

dc vbuf_1_a $&rail -$&rail -0.002
let vd = v(buf_1_a) - v(buf_1_a_n)
let vo = v(buf_1_down_x) - v(buf_1_down_x_n)
let ipc = -i(vbuf_1_down_pc)
wrdata ecrl_buf_1_a_down.dat vd vo ipc

dc vbuf_1_a -$&rail $&rail $&span
let vd_a = v(buf_1_a) - v(buf_1_a_n)
let ipc = -i(vbuf_1_up_pc)
wrdata ecrl_buf_1_rest.dat vd_a ipc

* ecrl_buf_2
dc vbuf_2_a -$&rail $&rail 0.002
let vd = v(buf_2_a) - v(buf_2_a_n)
let vo = v(buf_2_up_x) - v(buf_2_up_x_n)
let ipc = -i(vbuf_2_up_pc)
wrdata ecrl_buf_2_a_up.dat vd vo ipc

dc vbuf_2_a $&rail -$&rail -0.002
let vd = v(buf_2_a) - v(buf_2_a_n)
let vo = v(buf_2_down_x) - v(buf_2_down_x_n)
let ipc = -i(vbuf_2_down_pc)
wrdata ecrl_buf_2_a_down.dat vd vo ipc

dc vbuf_2_a -$&rail $&rail $&span
let vd_a = v(buf_2_a) - v(buf_2_a_n)
let ipc = -i(vbuf_2_up_pc)
wrdata ecrl_buf_2_rest.dat vd_a ipc
.endc

.end
