* slow ramp of the differential input through ecrl_buf_1, up and back, against the flip points of the dc study

.param ramp=1u

* supplies
vpwr vpwr 0 {vdd}
vmid mid 0 {vdd/2}

* cell, inputs about vdd/2
xbuf_1 a a_n pc 0 0 vpwr vpwr x x_n ecrl_buf_1
vpc pc 0 {vdd}
vd d 0 pwl(0 {-vdd} {ramp} {vdd} {2*ramp} {-vdd})
ea a mid d 0 0.5
ea_n a_n mid d 0 -0.5
bvo vo 0 v=v(x)-v(x_n)

.tran 0.2n {2*ramp}
.meas tran ramp_flip_up_v find v(d) when v(vo)=0 rise=1
.meas tran ramp_flip_down_v find v(d) when v(vo)=0 fall=1

.end
