* operating points of ecrl_buf_1 reached from each side with .nodeset, against the rest and crowbar currents of the dc study

* supplies
vpwr vpwr 0 {vdd}
vhigh high 0 {vdd}
vmid mid 0 {vdd/2}

* crowbar, both inputs at vdd/2
xlow mid mid pc_low 0 0 vpwr vpwr x_low x_n_low ecrl_buf_1
vpc_low pc_low 0 {vdd}
xhigh mid mid pc_high 0 0 vpwr vpwr x_high x_n_high ecrl_buf_1
vpc_high pc_high 0 {vdd}

* rest, A at vdd
xone_low high 0 pc_one_low 0 0 vpwr vpwr x_one_low x_n_one_low ecrl_buf_1
vpc_one_low pc_one_low 0 {vdd}
xone_high high 0 pc_one_high 0 0 vpwr vpwr x_one_high x_n_one_high ecrl_buf_1
vpc_one_high pc_one_high 0 {vdd}

* rest, A at 0
xzero_low 0 high pc_zero_low 0 0 vpwr vpwr x_zero_low x_n_zero_low ecrl_buf_1
vpc_zero_low pc_zero_low 0 {vdd}
xzero_high 0 high pc_zero_high 0 0 vpwr vpwr x_zero_high x_n_zero_high ecrl_buf_1
vpc_zero_high pc_zero_high 0 {vdd}

* each copy starts on the side in its name, a rest copy whatever its input
.nodeset v(x_low)=0 v(x_n_low)={vdd} v(x_high)={vdd} v(x_n_high)=0
.nodeset v(x_one_low)=0 v(x_n_one_low)={vdd} v(x_one_high)={vdd} v(x_n_one_high)=0
.nodeset v(x_zero_low)=0 v(x_n_zero_low)={vdd} v(x_zero_high)={vdd} v(x_n_zero_high)=0

.control
op
let vo_low_v = v(x_low) - v(x_n_low)
let vo_high_v = v(x_high) - v(x_n_high)
let crowbar_low_ua = -i(vpc_low) * 1e6
let crowbar_high_ua = -i(vpc_high) * 1e6
let rest_one_low_na = -i(vpc_one_low) * 1e9
let rest_one_high_na = -i(vpc_one_high) * 1e9
let rest_zero_low_na = -i(vpc_zero_low) * 1e9
let rest_zero_high_na = -i(vpc_zero_high) * 1e9
print vo_low_v vo_high_v crowbar_low_ua crowbar_high_ua
print rest_one_low_na rest_one_high_na rest_zero_low_na rest_zero_high_na
.endc

.end
