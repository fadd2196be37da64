* operating points of ecrl_buf_1 and ecrl_and2_1 reached from each side with .nodeset, against the rest and
* crowbar currents of the dc study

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

* ecrl_and2_1, crowbar with every input at vdd/2, then rest at each vector of A and B
xand2_1_mid_low mid mid mid mid pc_and2_1_mid_low 0 0 vpwr vpwr x_and2_1_mid_low x_n_and2_1_mid_low ecrl_and2_1
vpc_and2_1_mid_low pc_and2_1_mid_low 0 {vdd}
xand2_1_mid_high mid mid mid mid pc_and2_1_mid_high 0 0 vpwr vpwr x_and2_1_mid_high x_n_and2_1_mid_high ecrl_and2_1
vpc_and2_1_mid_high pc_and2_1_mid_high 0 {vdd}
xand2_1_00_low 0 high 0 high pc_and2_1_00_low 0 0 vpwr vpwr x_and2_1_00_low x_n_and2_1_00_low ecrl_and2_1
vpc_and2_1_00_low pc_and2_1_00_low 0 {vdd}
xand2_1_00_high 0 high 0 high pc_and2_1_00_high 0 0 vpwr vpwr x_and2_1_00_high x_n_and2_1_00_high ecrl_and2_1
vpc_and2_1_00_high pc_and2_1_00_high 0 {vdd}
xand2_1_01_low 0 high high 0 pc_and2_1_01_low 0 0 vpwr vpwr x_and2_1_01_low x_n_and2_1_01_low ecrl_and2_1
vpc_and2_1_01_low pc_and2_1_01_low 0 {vdd}
xand2_1_01_high 0 high high 0 pc_and2_1_01_high 0 0 vpwr vpwr x_and2_1_01_high x_n_and2_1_01_high ecrl_and2_1
vpc_and2_1_01_high pc_and2_1_01_high 0 {vdd}
xand2_1_10_low high 0 0 high pc_and2_1_10_low 0 0 vpwr vpwr x_and2_1_10_low x_n_and2_1_10_low ecrl_and2_1
vpc_and2_1_10_low pc_and2_1_10_low 0 {vdd}
xand2_1_10_high high 0 0 high pc_and2_1_10_high 0 0 vpwr vpwr x_and2_1_10_high x_n_and2_1_10_high ecrl_and2_1
vpc_and2_1_10_high pc_and2_1_10_high 0 {vdd}
xand2_1_11_low high 0 high 0 pc_and2_1_11_low 0 0 vpwr vpwr x_and2_1_11_low x_n_and2_1_11_low ecrl_and2_1
vpc_and2_1_11_low pc_and2_1_11_low 0 {vdd}
xand2_1_11_high high 0 high 0 pc_and2_1_11_high 0 0 vpwr vpwr x_and2_1_11_high x_n_and2_1_11_high ecrl_and2_1
vpc_and2_1_11_high pc_and2_1_11_high 0 {vdd}
.nodeset v(x_and2_1_mid_low)=0 v(x_n_and2_1_mid_low)={vdd} v(x_and2_1_mid_high)={vdd} v(x_n_and2_1_mid_high)=0
.nodeset v(x_and2_1_00_low)=0 v(x_n_and2_1_00_low)={vdd} v(x_and2_1_00_high)={vdd} v(x_n_and2_1_00_high)=0
.nodeset v(x_and2_1_01_low)=0 v(x_n_and2_1_01_low)={vdd} v(x_and2_1_01_high)={vdd} v(x_n_and2_1_01_high)=0
.nodeset v(x_and2_1_10_low)=0 v(x_n_and2_1_10_low)={vdd} v(x_and2_1_10_high)={vdd} v(x_n_and2_1_10_high)=0
.nodeset v(x_and2_1_11_low)=0 v(x_n_and2_1_11_low)={vdd} v(x_and2_1_11_high)={vdd} v(x_n_and2_1_11_high)=0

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
let and2_1_vo_low_v = v(x_and2_1_mid_low) - v(x_n_and2_1_mid_low)
let and2_1_vo_high_v = v(x_and2_1_mid_high) - v(x_n_and2_1_mid_high)
let and2_1_crowbar_low_ua = -i(vpc_and2_1_mid_low) * 1e6
let and2_1_crowbar_high_ua = -i(vpc_and2_1_mid_high) * 1e6
let and2_1_rest_00_low_na = -i(vpc_and2_1_00_low) * 1e9
let and2_1_rest_00_high_na = -i(vpc_and2_1_00_high) * 1e9
let and2_1_rest_01_low_na = -i(vpc_and2_1_01_low) * 1e9
let and2_1_rest_01_high_na = -i(vpc_and2_1_01_high) * 1e9
let and2_1_rest_10_low_na = -i(vpc_and2_1_10_low) * 1e9
let and2_1_rest_10_high_na = -i(vpc_and2_1_10_high) * 1e9
let and2_1_rest_11_low_na = -i(vpc_and2_1_11_low) * 1e9
let and2_1_rest_11_high_na = -i(vpc_and2_1_11_high) * 1e9
print and2_1_vo_low_v and2_1_vo_high_v and2_1_crowbar_low_ua and2_1_crowbar_high_ua
print and2_1_rest_00_low_na and2_1_rest_00_high_na and2_1_rest_01_low_na and2_1_rest_01_high_na
print and2_1_rest_10_low_na and2_1_rest_10_high_na and2_1_rest_11_low_na and2_1_rest_11_high_na
.endc

.end
