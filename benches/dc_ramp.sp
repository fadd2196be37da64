* slow ramp of the differential input through ecrl_buf_1, ecrl_and2_1 and ecrl_ao21_1, up and back, against the
* flip points of the dc study

.param ramp=4u

* supplies
vpwr vpwr 0 {vdd}
vmid mid 0 {vdd/2}

* ecrl_buf_1, inputs about vdd/2
xbuf_1 a a_n pc 0 0 vpwr vpwr x x_n ecrl_buf_1
vpc pc 0 {vdd}
vd d 0 pwl(0 {-vdd} {ramp} {vdd} {2*ramp} {-vdd})
ea a mid d 0 0.5
ea_n a_n mid d 0 -0.5
bvo vo 0 v=v(x)-v(x_n)
vhigh high 0 {vdd}

* ecrl_and2_1, pair A with B at 1
xand2_1 a a_n high 0 pc 0 0 vpwr vpwr and2_1_x and2_1_x_n ecrl_and2_1
band2_1_vo and2_1_vo 0 v=v(and2_1_x)-v(and2_1_x_n)

* ecrl_ao21_1, pair B1 with A1 at 1 and A2 at 0
xao21_1 high 0 0 high a a_n pc 0 0 vpwr vpwr ao21_1_x ao21_1_x_n ecrl_ao21_1
bao21_1_vo ao21_1_vo 0 v=v(ao21_1_x)-v(ao21_1_x_n)

.tran 1n {2*ramp}
.meas tran ramp_flip_up_v find v(d) when v(vo)=0 rise=1
.meas tran ramp_flip_down_v find v(d) when v(vo)=0 fall=1
.meas tran and2_1_ramp_flip_up_v find v(d) when v(and2_1_vo)=0 rise=1
.meas tran and2_1_ramp_flip_down_v find v(d) when v(and2_1_vo)=0 fall=1
.meas tran ao21_1_ramp_flip_up_v find v(d) when v(ao21_1_vo)=0 rise=1
.meas tran ao21_1_ramp_flip_down_v find v(d) when v(ao21_1_vo)=0 fall=1

.end
