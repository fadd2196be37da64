* dc study of the ecrl cells: differential sweeps both ways, rest and crowbar current, PC held at vdd

* signoff runs ngspice in HSPICE compatibility, where dc solves each point afresh instead of from the
* point before, so a sweep alone cannot keep a latch on its branch
* each cell therefore has two copies, started low and high by .nodeset, on the same inputs, and each
* sweep reads one copy in its own direction, which plain ngspice follows the same way

* a gate sweeps one pair while alter holds each other pair at a rail under which X follows the swept
* pair, and the digits after the pair in a file's name give those values in port order, so that
* ecrl_ao21_1_b1_10 has A1 at 1 and A2 at 0
* each pair's source stands on a common source named all, which sweeps every pair together for the
* crowbar current

* supplies
vpwr vpwr 0 {vdd}
vmid mid 0 {vdd/2}
.csparam rail={vdd}
.csparam span={2*vdd}

* each sweep runs at the coarse step from rail to rail, then at the fine step within the window
* either side of the crossing it found, into a file of the same name ending in _fine
.csparam coarse=0.02
.csparam fine=0.002
.csparam window=0.04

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

* ecrl_and2_1, pairs A and B
xand2_1_up and2_1_a and2_1_a_n and2_1_b and2_1_b_n and2_1_up_pc 0 0 vpwr vpwr and2_1_up_x and2_1_up_x_n
+ ecrl_and2_1
xand2_1_down and2_1_a and2_1_a_n and2_1_b and2_1_b_n and2_1_down_pc 0 0 vpwr vpwr and2_1_down_x
+ and2_1_down_x_n ecrl_and2_1
vand2_1_up_pc and2_1_up_pc 0 {vdd}
vand2_1_down_pc and2_1_down_pc 0 {vdd}
vand2_1_all and2_1_dall 0 0
vand2_1_a and2_1_da and2_1_dall 0
vand2_1_b and2_1_db and2_1_dall 0
eand2_1_a and2_1_a mid and2_1_da 0 0.5
eand2_1_a_n and2_1_a_n mid and2_1_da 0 -0.5
eand2_1_b and2_1_b mid and2_1_db 0 0.5
eand2_1_b_n and2_1_b_n mid and2_1_db 0 -0.5
.nodeset v(and2_1_up_x)=0 v(and2_1_up_x_n)={vdd} v(and2_1_down_x)={vdd} v(and2_1_down_x_n)=0

* ecrl_ao21_1, pairs A1, A2 and B1
xao21_1_up ao21_1_a1 ao21_1_a1_n ao21_1_a2 ao21_1_a2_n ao21_1_b1 ao21_1_b1_n ao21_1_up_pc 0 0 vpwr vpwr
+ ao21_1_up_x ao21_1_up_x_n ecrl_ao21_1
xao21_1_down ao21_1_a1 ao21_1_a1_n ao21_1_a2 ao21_1_a2_n ao21_1_b1 ao21_1_b1_n ao21_1_down_pc 0 0 vpwr vpwr
+ ao21_1_down_x ao21_1_down_x_n ecrl_ao21_1
vao21_1_up_pc ao21_1_up_pc 0 {vdd}
vao21_1_down_pc ao21_1_down_pc 0 {vdd}
vao21_1_all ao21_1_dall 0 0
vao21_1_a1 ao21_1_da1 ao21_1_dall 0
vao21_1_a2 ao21_1_da2 ao21_1_dall 0
vao21_1_b1 ao21_1_db1 ao21_1_dall 0
eao21_1_a1 ao21_1_a1 mid ao21_1_da1 0 0.5
eao21_1_a1_n ao21_1_a1_n mid ao21_1_da1 0 -0.5
eao21_1_a2 ao21_1_a2 mid ao21_1_da2 0 0.5
eao21_1_a2_n ao21_1_a2_n mid ao21_1_da2 0 -0.5
eao21_1_b1 ao21_1_b1 mid ao21_1_db1 0 0.5
eao21_1_b1_n ao21_1_b1_n mid ao21_1_db1 0 -0.5
.nodeset v(ao21_1_up_x)=0 v(ao21_1_up_x_n)={vdd} v(ao21_1_down_x)={vdd} v(ao21_1_down_x_n)=0

.control
set wr_singlescale
set wr_vecnames

* each sweep powers only the copy it reads, so that no other copy near its flip point slows the
* whole circuit's solution
alter vbuf_1_up_pc dc=0
alter vbuf_1_down_pc dc=0
alter vbuf_2_up_pc dc=0
alter vbuf_2_down_pc dc=0
alter vand2_1_up_pc dc=0
alter vand2_1_down_pc dc=0
alter vao21_1_up_pc dc=0
alter vao21_1_down_pc dc=0

* ecrl_buf_1, pair A
alter vbuf_1_up_pc dc=$&rail
dc vbuf_1_a -$&rail $&rail $&coarse
let vd = v(buf_1_a) - v(buf_1_a_n)
let vo = v(buf_1_up_x) - v(buf_1_up_x_n)
let ipc = -i(vbuf_1_up_pc)
wrdata ecrl_buf_1_a_up.dat vd vo ipc
meas dc ecrl_buf_1_a_up_coarse_v when vo=0 rise=1
let fine_from = ecrl_buf_1_a_up_coarse_v - $&window
let fine_to = ecrl_buf_1_a_up_coarse_v + $&window
dc vbuf_1_a $&fine_from $&fine_to $&fine
let vd = v(buf_1_a) - v(buf_1_a_n)
let vo = v(buf_1_up_x) - v(buf_1_up_x_n)
let ipc = -i(vbuf_1_up_pc)
wrdata ecrl_buf_1_a_up_fine.dat vd vo ipc
alter vbuf_1_up_pc dc=0

alter vbuf_1_down_pc dc=$&rail
dc vbuf_1_a $&rail -$&rail -$&coarse
let vd = v(buf_1_a) - v(buf_1_a_n)
let vo = v(buf_1_down_x) - v(buf_1_down_x_n)
let ipc = -i(vbuf_1_down_pc)
wrdata ecrl_buf_1_a_down.dat vd vo ipc
meas dc ecrl_buf_1_a_down_coarse_v when vo=0 fall=1
let fine_from = ecrl_buf_1_a_down_coarse_v - $&window
let fine_to = ecrl_buf_1_a_down_coarse_v + $&window
dc vbuf_1_a $&fine_to $&fine_from -$&fine
let vd = v(buf_1_a) - v(buf_1_a_n)
let vo = v(buf_1_down_x) - v(buf_1_down_x_n)
let ipc = -i(vbuf_1_down_pc)
wrdata ecrl_buf_1_a_down_fine.dat vd vo ipc
alter vbuf_1_down_pc dc=0

* ecrl_buf_1, every valid vector at the rails
alter vbuf_1_up_pc dc=$&rail
dc vbuf_1_a -$&rail $&rail $&span
let vd_a = v(buf_1_a) - v(buf_1_a_n)
let ipc = -i(vbuf_1_up_pc)
wrdata ecrl_buf_1_rest.dat vd_a ipc
alter vbuf_1_up_pc dc=0

* ecrl_buf_2, pair A
alter vbuf_2_up_pc dc=$&rail
dc vbuf_2_a -$&rail $&rail $&coarse
let vd = v(buf_2_a) - v(buf_2_a_n)
let vo = v(buf_2_up_x) - v(buf_2_up_x_n)
let ipc = -i(vbuf_2_up_pc)
wrdata ecrl_buf_2_a_up.dat vd vo ipc
meas dc ecrl_buf_2_a_up_coarse_v when vo=0 rise=1
let fine_from = ecrl_buf_2_a_up_coarse_v - $&window
let fine_to = ecrl_buf_2_a_up_coarse_v + $&window
dc vbuf_2_a $&fine_from $&fine_to $&fine
let vd = v(buf_2_a) - v(buf_2_a_n)
let vo = v(buf_2_up_x) - v(buf_2_up_x_n)
let ipc = -i(vbuf_2_up_pc)
wrdata ecrl_buf_2_a_up_fine.dat vd vo ipc
alter vbuf_2_up_pc dc=0

alter vbuf_2_down_pc dc=$&rail
dc vbuf_2_a $&rail -$&rail -$&coarse
let vd = v(buf_2_a) - v(buf_2_a_n)
let vo = v(buf_2_down_x) - v(buf_2_down_x_n)
let ipc = -i(vbuf_2_down_pc)
wrdata ecrl_buf_2_a_down.dat vd vo ipc
meas dc ecrl_buf_2_a_down_coarse_v when vo=0 fall=1
let fine_from = ecrl_buf_2_a_down_coarse_v - $&window
let fine_to = ecrl_buf_2_a_down_coarse_v + $&window
dc vbuf_2_a $&fine_to $&fine_from -$&fine
let vd = v(buf_2_a) - v(buf_2_a_n)
let vo = v(buf_2_down_x) - v(buf_2_down_x_n)
let ipc = -i(vbuf_2_down_pc)
wrdata ecrl_buf_2_a_down_fine.dat vd vo ipc
alter vbuf_2_down_pc dc=0

* ecrl_buf_2, every valid vector at the rails
alter vbuf_2_up_pc dc=$&rail
dc vbuf_2_a -$&rail $&rail $&span
let vd_a = v(buf_2_a) - v(buf_2_a_n)
let ipc = -i(vbuf_2_up_pc)
wrdata ecrl_buf_2_rest.dat vd_a ipc
alter vbuf_2_up_pc dc=0

* ecrl_and2_1, pair A with B at 1
alter vand2_1_b dc=$&rail
alter vand2_1_up_pc dc=$&rail
dc vand2_1_a -$&rail $&rail $&coarse
let vd = v(and2_1_a) - v(and2_1_a_n)
let vo = v(and2_1_up_x) - v(and2_1_up_x_n)
let ipc = -i(vand2_1_up_pc)
wrdata ecrl_and2_1_a_1_up.dat vd vo ipc
meas dc ecrl_and2_1_a_1_up_coarse_v when vo=0 rise=1
let fine_from = ecrl_and2_1_a_1_up_coarse_v - $&window
let fine_to = ecrl_and2_1_a_1_up_coarse_v + $&window
dc vand2_1_a $&fine_from $&fine_to $&fine
let vd = v(and2_1_a) - v(and2_1_a_n)
let vo = v(and2_1_up_x) - v(and2_1_up_x_n)
let ipc = -i(vand2_1_up_pc)
wrdata ecrl_and2_1_a_1_up_fine.dat vd vo ipc
alter vand2_1_up_pc dc=0

alter vand2_1_down_pc dc=$&rail
dc vand2_1_a $&rail -$&rail -$&coarse
let vd = v(and2_1_a) - v(and2_1_a_n)
let vo = v(and2_1_down_x) - v(and2_1_down_x_n)
let ipc = -i(vand2_1_down_pc)
wrdata ecrl_and2_1_a_1_down.dat vd vo ipc
meas dc ecrl_and2_1_a_1_down_coarse_v when vo=0 fall=1
let fine_from = ecrl_and2_1_a_1_down_coarse_v - $&window
let fine_to = ecrl_and2_1_a_1_down_coarse_v + $&window
dc vand2_1_a $&fine_to $&fine_from -$&fine
let vd = v(and2_1_a) - v(and2_1_a_n)
let vo = v(and2_1_down_x) - v(and2_1_down_x_n)
let ipc = -i(vand2_1_down_pc)
wrdata ecrl_and2_1_a_1_down_fine.dat vd vo ipc
alter vand2_1_down_pc dc=0

* ecrl_and2_1, pair B with A at 1
alter vand2_1_a dc=$&rail
alter vand2_1_b dc=0
alter vand2_1_up_pc dc=$&rail
dc vand2_1_b -$&rail $&rail $&coarse
let vd = v(and2_1_b) - v(and2_1_b_n)
let vo = v(and2_1_up_x) - v(and2_1_up_x_n)
let ipc = -i(vand2_1_up_pc)
wrdata ecrl_and2_1_b_1_up.dat vd vo ipc
meas dc ecrl_and2_1_b_1_up_coarse_v when vo=0 rise=1
let fine_from = ecrl_and2_1_b_1_up_coarse_v - $&window
let fine_to = ecrl_and2_1_b_1_up_coarse_v + $&window
dc vand2_1_b $&fine_from $&fine_to $&fine
let vd = v(and2_1_b) - v(and2_1_b_n)
let vo = v(and2_1_up_x) - v(and2_1_up_x_n)
let ipc = -i(vand2_1_up_pc)
wrdata ecrl_and2_1_b_1_up_fine.dat vd vo ipc
alter vand2_1_up_pc dc=0

alter vand2_1_down_pc dc=$&rail
dc vand2_1_b $&rail -$&rail -$&coarse
let vd = v(and2_1_b) - v(and2_1_b_n)
let vo = v(and2_1_down_x) - v(and2_1_down_x_n)
let ipc = -i(vand2_1_down_pc)
wrdata ecrl_and2_1_b_1_down.dat vd vo ipc
meas dc ecrl_and2_1_b_1_down_coarse_v when vo=0 fall=1
let fine_from = ecrl_and2_1_b_1_down_coarse_v - $&window
let fine_to = ecrl_and2_1_b_1_down_coarse_v + $&window
dc vand2_1_b $&fine_to $&fine_from -$&fine
let vd = v(and2_1_b) - v(and2_1_b_n)
let vo = v(and2_1_down_x) - v(and2_1_down_x_n)
let ipc = -i(vand2_1_down_pc)
wrdata ecrl_and2_1_b_1_down_fine.dat vd vo ipc
alter vand2_1_down_pc dc=0

* ecrl_and2_1, every pair together
alter vand2_1_a dc=0
alter vand2_1_up_pc dc=$&rail
dc vand2_1_all -$&rail $&rail $&coarse
let vd = v(and2_1_a) - v(and2_1_a_n)
let vo = v(and2_1_up_x) - v(and2_1_up_x_n)
let ipc = -i(vand2_1_up_pc)
wrdata ecrl_and2_1_all_up.dat vd vo ipc
meas dc ecrl_and2_1_all_up_coarse_v when vo=0 rise=1
let fine_from = ecrl_and2_1_all_up_coarse_v - $&window
let fine_to = ecrl_and2_1_all_up_coarse_v + $&window
dc vand2_1_all $&fine_from $&fine_to $&fine
let vd = v(and2_1_a) - v(and2_1_a_n)
let vo = v(and2_1_up_x) - v(and2_1_up_x_n)
let ipc = -i(vand2_1_up_pc)
wrdata ecrl_and2_1_all_up_fine.dat vd vo ipc
alter vand2_1_up_pc dc=0

alter vand2_1_down_pc dc=$&rail
dc vand2_1_all $&rail -$&rail -$&coarse
let vd = v(and2_1_a) - v(and2_1_a_n)
let vo = v(and2_1_down_x) - v(and2_1_down_x_n)
let ipc = -i(vand2_1_down_pc)
wrdata ecrl_and2_1_all_down.dat vd vo ipc
meas dc ecrl_and2_1_all_down_coarse_v when vo=0 fall=1
let fine_from = ecrl_and2_1_all_down_coarse_v - $&window
let fine_to = ecrl_and2_1_all_down_coarse_v + $&window
dc vand2_1_all $&fine_to $&fine_from -$&fine
let vd = v(and2_1_a) - v(and2_1_a_n)
let vo = v(and2_1_down_x) - v(and2_1_down_x_n)
let ipc = -i(vand2_1_down_pc)
wrdata ecrl_and2_1_all_down_fine.dat vd vo ipc
alter vand2_1_down_pc dc=0

* ecrl_and2_1, every valid vector at the rails
alter vand2_1_up_pc dc=$&rail
dc vand2_1_a -$&rail $&rail $&span vand2_1_b -$&rail $&rail $&span
let vd_a = v(and2_1_a) - v(and2_1_a_n)
let vd_b = v(and2_1_b) - v(and2_1_b_n)
let ipc = -i(vand2_1_up_pc)
wrdata ecrl_and2_1_rest.dat vd_a vd_b ipc
alter vand2_1_up_pc dc=0

* ecrl_ao21_1, pair A1 with A2 at 1 and B1 at 0
alter vao21_1_a2 dc=$&rail
alter vao21_1_b1 dc=-$&rail
alter vao21_1_up_pc dc=$&rail
dc vao21_1_a1 -$&rail $&rail $&coarse
let vd = v(ao21_1_a1) - v(ao21_1_a1_n)
let vo = v(ao21_1_up_x) - v(ao21_1_up_x_n)
let ipc = -i(vao21_1_up_pc)
wrdata ecrl_ao21_1_a1_10_up.dat vd vo ipc
meas dc ecrl_ao21_1_a1_10_up_coarse_v when vo=0 rise=1
let fine_from = ecrl_ao21_1_a1_10_up_coarse_v - $&window
let fine_to = ecrl_ao21_1_a1_10_up_coarse_v + $&window
dc vao21_1_a1 $&fine_from $&fine_to $&fine
let vd = v(ao21_1_a1) - v(ao21_1_a1_n)
let vo = v(ao21_1_up_x) - v(ao21_1_up_x_n)
let ipc = -i(vao21_1_up_pc)
wrdata ecrl_ao21_1_a1_10_up_fine.dat vd vo ipc
alter vao21_1_up_pc dc=0

alter vao21_1_down_pc dc=$&rail
dc vao21_1_a1 $&rail -$&rail -$&coarse
let vd = v(ao21_1_a1) - v(ao21_1_a1_n)
let vo = v(ao21_1_down_x) - v(ao21_1_down_x_n)
let ipc = -i(vao21_1_down_pc)
wrdata ecrl_ao21_1_a1_10_down.dat vd vo ipc
meas dc ecrl_ao21_1_a1_10_down_coarse_v when vo=0 fall=1
let fine_from = ecrl_ao21_1_a1_10_down_coarse_v - $&window
let fine_to = ecrl_ao21_1_a1_10_down_coarse_v + $&window
dc vao21_1_a1 $&fine_to $&fine_from -$&fine
let vd = v(ao21_1_a1) - v(ao21_1_a1_n)
let vo = v(ao21_1_down_x) - v(ao21_1_down_x_n)
let ipc = -i(vao21_1_down_pc)
wrdata ecrl_ao21_1_a1_10_down_fine.dat vd vo ipc
alter vao21_1_down_pc dc=0

* ecrl_ao21_1, pair A2 with A1 at 1 and B1 at 0
alter vao21_1_a1 dc=$&rail
alter vao21_1_a2 dc=0
alter vao21_1_up_pc dc=$&rail
dc vao21_1_a2 -$&rail $&rail $&coarse
let vd = v(ao21_1_a2) - v(ao21_1_a2_n)
let vo = v(ao21_1_up_x) - v(ao21_1_up_x_n)
let ipc = -i(vao21_1_up_pc)
wrdata ecrl_ao21_1_a2_10_up.dat vd vo ipc
meas dc ecrl_ao21_1_a2_10_up_coarse_v when vo=0 rise=1
let fine_from = ecrl_ao21_1_a2_10_up_coarse_v - $&window
let fine_to = ecrl_ao21_1_a2_10_up_coarse_v + $&window
dc vao21_1_a2 $&fine_from $&fine_to $&fine
let vd = v(ao21_1_a2) - v(ao21_1_a2_n)
let vo = v(ao21_1_up_x) - v(ao21_1_up_x_n)
let ipc = -i(vao21_1_up_pc)
wrdata ecrl_ao21_1_a2_10_up_fine.dat vd vo ipc
alter vao21_1_up_pc dc=0

alter vao21_1_down_pc dc=$&rail
dc vao21_1_a2 $&rail -$&rail -$&coarse
let vd = v(ao21_1_a2) - v(ao21_1_a2_n)
let vo = v(ao21_1_down_x) - v(ao21_1_down_x_n)
let ipc = -i(vao21_1_down_pc)
wrdata ecrl_ao21_1_a2_10_down.dat vd vo ipc
meas dc ecrl_ao21_1_a2_10_down_coarse_v when vo=0 fall=1
let fine_from = ecrl_ao21_1_a2_10_down_coarse_v - $&window
let fine_to = ecrl_ao21_1_a2_10_down_coarse_v + $&window
dc vao21_1_a2 $&fine_to $&fine_from -$&fine
let vd = v(ao21_1_a2) - v(ao21_1_a2_n)
let vo = v(ao21_1_down_x) - v(ao21_1_down_x_n)
let ipc = -i(vao21_1_down_pc)
wrdata ecrl_ao21_1_a2_10_down_fine.dat vd vo ipc
alter vao21_1_down_pc dc=0

* ecrl_ao21_1, pair B1 with A1 at 0 and A2 at 0
alter vao21_1_a1 dc=-$&rail
alter vao21_1_a2 dc=-$&rail
alter vao21_1_b1 dc=0
alter vao21_1_up_pc dc=$&rail
dc vao21_1_b1 -$&rail $&rail $&coarse
let vd = v(ao21_1_b1) - v(ao21_1_b1_n)
let vo = v(ao21_1_up_x) - v(ao21_1_up_x_n)
let ipc = -i(vao21_1_up_pc)
wrdata ecrl_ao21_1_b1_00_up.dat vd vo ipc
meas dc ecrl_ao21_1_b1_00_up_coarse_v when vo=0 rise=1
let fine_from = ecrl_ao21_1_b1_00_up_coarse_v - $&window
let fine_to = ecrl_ao21_1_b1_00_up_coarse_v + $&window
dc vao21_1_b1 $&fine_from $&fine_to $&fine
let vd = v(ao21_1_b1) - v(ao21_1_b1_n)
let vo = v(ao21_1_up_x) - v(ao21_1_up_x_n)
let ipc = -i(vao21_1_up_pc)
wrdata ecrl_ao21_1_b1_00_up_fine.dat vd vo ipc
alter vao21_1_up_pc dc=0

alter vao21_1_down_pc dc=$&rail
dc vao21_1_b1 $&rail -$&rail -$&coarse
let vd = v(ao21_1_b1) - v(ao21_1_b1_n)
let vo = v(ao21_1_down_x) - v(ao21_1_down_x_n)
let ipc = -i(vao21_1_down_pc)
wrdata ecrl_ao21_1_b1_00_down.dat vd vo ipc
meas dc ecrl_ao21_1_b1_00_down_coarse_v when vo=0 fall=1
let fine_from = ecrl_ao21_1_b1_00_down_coarse_v - $&window
let fine_to = ecrl_ao21_1_b1_00_down_coarse_v + $&window
dc vao21_1_b1 $&fine_to $&fine_from -$&fine
let vd = v(ao21_1_b1) - v(ao21_1_b1_n)
let vo = v(ao21_1_down_x) - v(ao21_1_down_x_n)
let ipc = -i(vao21_1_down_pc)
wrdata ecrl_ao21_1_b1_00_down_fine.dat vd vo ipc
alter vao21_1_down_pc dc=0

* ecrl_ao21_1, pair B1 with A1 at 0 and A2 at 1
alter vao21_1_a2 dc=$&rail
alter vao21_1_up_pc dc=$&rail
dc vao21_1_b1 -$&rail $&rail $&coarse
let vd = v(ao21_1_b1) - v(ao21_1_b1_n)
let vo = v(ao21_1_up_x) - v(ao21_1_up_x_n)
let ipc = -i(vao21_1_up_pc)
wrdata ecrl_ao21_1_b1_01_up.dat vd vo ipc
meas dc ecrl_ao21_1_b1_01_up_coarse_v when vo=0 rise=1
let fine_from = ecrl_ao21_1_b1_01_up_coarse_v - $&window
let fine_to = ecrl_ao21_1_b1_01_up_coarse_v + $&window
dc vao21_1_b1 $&fine_from $&fine_to $&fine
let vd = v(ao21_1_b1) - v(ao21_1_b1_n)
let vo = v(ao21_1_up_x) - v(ao21_1_up_x_n)
let ipc = -i(vao21_1_up_pc)
wrdata ecrl_ao21_1_b1_01_up_fine.dat vd vo ipc
alter vao21_1_up_pc dc=0

alter vao21_1_down_pc dc=$&rail
dc vao21_1_b1 $&rail -$&rail -$&coarse
let vd = v(ao21_1_b1) - v(ao21_1_b1_n)
let vo = v(ao21_1_down_x) - v(ao21_1_down_x_n)
let ipc = -i(vao21_1_down_pc)
wrdata ecrl_ao21_1_b1_01_down.dat vd vo ipc
meas dc ecrl_ao21_1_b1_01_down_coarse_v when vo=0 fall=1
let fine_from = ecrl_ao21_1_b1_01_down_coarse_v - $&window
let fine_to = ecrl_ao21_1_b1_01_down_coarse_v + $&window
dc vao21_1_b1 $&fine_to $&fine_from -$&fine
let vd = v(ao21_1_b1) - v(ao21_1_b1_n)
let vo = v(ao21_1_down_x) - v(ao21_1_down_x_n)
let ipc = -i(vao21_1_down_pc)
wrdata ecrl_ao21_1_b1_01_down_fine.dat vd vo ipc
alter vao21_1_down_pc dc=0

* ecrl_ao21_1, pair B1 with A1 at 1 and A2 at 0
alter vao21_1_a1 dc=$&rail
alter vao21_1_a2 dc=-$&rail
alter vao21_1_up_pc dc=$&rail
dc vao21_1_b1 -$&rail $&rail $&coarse
let vd = v(ao21_1_b1) - v(ao21_1_b1_n)
let vo = v(ao21_1_up_x) - v(ao21_1_up_x_n)
let ipc = -i(vao21_1_up_pc)
wrdata ecrl_ao21_1_b1_10_up.dat vd vo ipc
meas dc ecrl_ao21_1_b1_10_up_coarse_v when vo=0 rise=1
let fine_from = ecrl_ao21_1_b1_10_up_coarse_v - $&window
let fine_to = ecrl_ao21_1_b1_10_up_coarse_v + $&window
dc vao21_1_b1 $&fine_from $&fine_to $&fine
let vd = v(ao21_1_b1) - v(ao21_1_b1_n)
let vo = v(ao21_1_up_x) - v(ao21_1_up_x_n)
let ipc = -i(vao21_1_up_pc)
wrdata ecrl_ao21_1_b1_10_up_fine.dat vd vo ipc
alter vao21_1_up_pc dc=0

alter vao21_1_down_pc dc=$&rail
dc vao21_1_b1 $&rail -$&rail -$&coarse
let vd = v(ao21_1_b1) - v(ao21_1_b1_n)
let vo = v(ao21_1_down_x) - v(ao21_1_down_x_n)
let ipc = -i(vao21_1_down_pc)
wrdata ecrl_ao21_1_b1_10_down.dat vd vo ipc
meas dc ecrl_ao21_1_b1_10_down_coarse_v when vo=0 fall=1
let fine_from = ecrl_ao21_1_b1_10_down_coarse_v - $&window
let fine_to = ecrl_ao21_1_b1_10_down_coarse_v + $&window
dc vao21_1_b1 $&fine_to $&fine_from -$&fine
let vd = v(ao21_1_b1) - v(ao21_1_b1_n)
let vo = v(ao21_1_down_x) - v(ao21_1_down_x_n)
let ipc = -i(vao21_1_down_pc)
wrdata ecrl_ao21_1_b1_10_down_fine.dat vd vo ipc
alter vao21_1_down_pc dc=0

* ecrl_ao21_1, every pair together
alter vao21_1_a1 dc=0
alter vao21_1_a2 dc=0
alter vao21_1_up_pc dc=$&rail
dc vao21_1_all -$&rail $&rail $&coarse
let vd = v(ao21_1_a1) - v(ao21_1_a1_n)
let vo = v(ao21_1_up_x) - v(ao21_1_up_x_n)
let ipc = -i(vao21_1_up_pc)
wrdata ecrl_ao21_1_all_up.dat vd vo ipc
meas dc ecrl_ao21_1_all_up_coarse_v when vo=0 rise=1
let fine_from = ecrl_ao21_1_all_up_coarse_v - $&window
let fine_to = ecrl_ao21_1_all_up_coarse_v + $&window
dc vao21_1_all $&fine_from $&fine_to $&fine
let vd = v(ao21_1_a1) - v(ao21_1_a1_n)
let vo = v(ao21_1_up_x) - v(ao21_1_up_x_n)
let ipc = -i(vao21_1_up_pc)
wrdata ecrl_ao21_1_all_up_fine.dat vd vo ipc
alter vao21_1_up_pc dc=0

alter vao21_1_down_pc dc=$&rail
dc vao21_1_all $&rail -$&rail -$&coarse
let vd = v(ao21_1_a1) - v(ao21_1_a1_n)
let vo = v(ao21_1_down_x) - v(ao21_1_down_x_n)
let ipc = -i(vao21_1_down_pc)
wrdata ecrl_ao21_1_all_down.dat vd vo ipc
meas dc ecrl_ao21_1_all_down_coarse_v when vo=0 fall=1
let fine_from = ecrl_ao21_1_all_down_coarse_v - $&window
let fine_to = ecrl_ao21_1_all_down_coarse_v + $&window
dc vao21_1_all $&fine_to $&fine_from -$&fine
let vd = v(ao21_1_a1) - v(ao21_1_a1_n)
let vo = v(ao21_1_down_x) - v(ao21_1_down_x_n)
let ipc = -i(vao21_1_down_pc)
wrdata ecrl_ao21_1_all_down_fine.dat vd vo ipc
alter vao21_1_down_pc dc=0

* ecrl_ao21_1, every valid vector at the rails
alter vao21_1_up_pc dc=$&rail
alter vao21_1_b1 dc=-$&rail
dc vao21_1_a1 -$&rail $&rail $&span vao21_1_a2 -$&rail $&rail $&span
let vd_a1 = v(ao21_1_a1) - v(ao21_1_a1_n)
let vd_a2 = v(ao21_1_a2) - v(ao21_1_a2_n)
let vd_b1 = v(ao21_1_b1) - v(ao21_1_b1_n)
let ipc = -i(vao21_1_up_pc)
wrdata ecrl_ao21_1_rest_0.dat vd_a1 vd_a2 vd_b1 ipc
alter vao21_1_b1 dc=$&rail
dc vao21_1_a1 -$&rail $&rail $&span vao21_1_a2 -$&rail $&rail $&span
let vd_a1 = v(ao21_1_a1) - v(ao21_1_a1_n)
let vd_a2 = v(ao21_1_a2) - v(ao21_1_a2_n)
let vd_b1 = v(ao21_1_b1) - v(ao21_1_b1_n)
let ipc = -i(vao21_1_up_pc)
wrdata ecrl_ao21_1_rest_1.dat vd_a1 vd_a2 vd_b1 ipc
alter vao21_1_up_pc dc=0
.endc

.end
