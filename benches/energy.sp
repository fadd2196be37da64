* energy from PC per cycle, toggling data, 5 ns quarters, 5 fF times the drive on each rail
.param quarter=5n period={4*quarter} cycles=12 load=5f
.csparam quarter={quarter}
.csparam period={period}
.csparam cycles={cycles}

* supplies
Vpwr VPWR 0 {vdd}
Vpc PC 0 PULSE(0 {vdd} {quarter} {quarter} {quarter} {quarter} {period})

* inputs as the stage one quarter earlier drives them, A in even cycles and A_N in odd ones
Va A 0 PULSE(0 {vdd} 0 {quarter} {quarter} {quarter} {2*period})
Van A_N 0 PULSE(0 {vdd} {period} {quarter} {quarter} {quarter} {2*period})

xdut A A_N PC 0 0 VPWR VPWR X X_N ecrl_buf_1
Cx X 0 {load}
Cxn X_N 0 {load}

* ecrl_buf_2 on its own clock and inputs, its nets suffixed
Vpc_2 PC_2 0 PULSE(0 {vdd} {quarter} {quarter} {quarter} {quarter} {period})
Va_2 A_2 0 PULSE(0 {vdd} 0 {quarter} {quarter} {quarter} {2*period})
Van_2 A_N_2 0 PULSE(0 {vdd} {period} {quarter} {quarter} {quarter} {2*period})
xdut_2 A_2 A_N_2 PC_2 0 0 VPWR VPWR X_2 X_N_2 ecrl_buf_2
Cx_2 X_2 0 {2*load}
Cxn_2 X_N_2 0 {2*load}

* each gate copy toggles one pair under one vector of the other pairs that leaves X to it, as in the
* dc study, and the held rail of each other pair evaluates 1 in every cycle
* a copy's nets end in its cell, its pair and those values
Vtoggle TOGGLE 0 PULSE(0 {vdd} 0 {quarter} {quarter} {quarter} {2*period})
Vtoggle_n TOGGLE_N 0 PULSE(0 {vdd} {period} {quarter} {quarter} {quarter} {2*period})
Vone ONE 0 PULSE(0 {vdd} 0 {quarter} {quarter} {quarter} {period})

* ecrl_and2_1, A toggling with B at 1
Vpc_and2_1_a_1 PC_and2_1_a_1 0 PULSE(0 {vdd} {quarter} {quarter} {quarter} {quarter} {period})
xdut_and2_1_a_1 TOGGLE TOGGLE_N ONE 0 PC_and2_1_a_1 0 0 VPWR VPWR X_and2_1_a_1 X_N_and2_1_a_1 ecrl_and2_1
Cx_and2_1_a_1 X_and2_1_a_1 0 {load}
Cxn_and2_1_a_1 X_N_and2_1_a_1 0 {load}

* ecrl_and2_1, B toggling with A at 1
Vpc_and2_1_b_1 PC_and2_1_b_1 0 PULSE(0 {vdd} {quarter} {quarter} {quarter} {quarter} {period})
xdut_and2_1_b_1 ONE 0 TOGGLE TOGGLE_N PC_and2_1_b_1 0 0 VPWR VPWR X_and2_1_b_1 X_N_and2_1_b_1 ecrl_and2_1
Cx_and2_1_b_1 X_and2_1_b_1 0 {load}
Cxn_and2_1_b_1 X_N_and2_1_b_1 0 {load}

* ecrl_ao21_1, A1 toggling with A2 at 1 and B1 at 0
Vpc_ao21_1_a1_10 PC_ao21_1_a1_10 0 PULSE(0 {vdd} {quarter} {quarter} {quarter} {quarter} {period})
xdut_ao21_1_a1_10 TOGGLE TOGGLE_N ONE 0 0 ONE PC_ao21_1_a1_10 0 0 VPWR VPWR X_ao21_1_a1_10 X_N_ao21_1_a1_10 ecrl_ao21_1
Cx_ao21_1_a1_10 X_ao21_1_a1_10 0 {load}
Cxn_ao21_1_a1_10 X_N_ao21_1_a1_10 0 {load}

* ecrl_ao21_1, A2 toggling with A1 at 1 and B1 at 0
Vpc_ao21_1_a2_10 PC_ao21_1_a2_10 0 PULSE(0 {vdd} {quarter} {quarter} {quarter} {quarter} {period})
xdut_ao21_1_a2_10 ONE 0 TOGGLE TOGGLE_N 0 ONE PC_ao21_1_a2_10 0 0 VPWR VPWR X_ao21_1_a2_10 X_N_ao21_1_a2_10 ecrl_ao21_1
Cx_ao21_1_a2_10 X_ao21_1_a2_10 0 {load}
Cxn_ao21_1_a2_10 X_N_ao21_1_a2_10 0 {load}

* ecrl_ao21_1, B1 toggling with A1 at 0 and A2 at 0
Vpc_ao21_1_b1_00 PC_ao21_1_b1_00 0 PULSE(0 {vdd} {quarter} {quarter} {quarter} {quarter} {period})
xdut_ao21_1_b1_00 0 ONE 0 ONE TOGGLE TOGGLE_N PC_ao21_1_b1_00 0 0 VPWR VPWR X_ao21_1_b1_00 X_N_ao21_1_b1_00 ecrl_ao21_1
Cx_ao21_1_b1_00 X_ao21_1_b1_00 0 {load}
Cxn_ao21_1_b1_00 X_N_ao21_1_b1_00 0 {load}

* ecrl_ao21_1, B1 toggling with A1 at 0 and A2 at 1
Vpc_ao21_1_b1_01 PC_ao21_1_b1_01 0 PULSE(0 {vdd} {quarter} {quarter} {quarter} {quarter} {period})
xdut_ao21_1_b1_01 0 ONE ONE 0 TOGGLE TOGGLE_N PC_ao21_1_b1_01 0 0 VPWR VPWR X_ao21_1_b1_01 X_N_ao21_1_b1_01 ecrl_ao21_1
Cx_ao21_1_b1_01 X_ao21_1_b1_01 0 {load}
Cxn_ao21_1_b1_01 X_N_ao21_1_b1_01 0 {load}

* ecrl_ao21_1, B1 toggling with A1 at 1 and A2 at 0
Vpc_ao21_1_b1_10 PC_ao21_1_b1_10 0 PULSE(0 {vdd} {quarter} {quarter} {quarter} {quarter} {period})
xdut_ao21_1_b1_10 ONE 0 0 ONE TOGGLE TOGGLE_N PC_ao21_1_b1_10 0 0 VPWR VPWR X_ao21_1_b1_10 X_N_ao21_1_b1_10 ecrl_ao21_1
Cx_ao21_1_b1_10 X_ao21_1_b1_10 0 {load}
Cxn_ao21_1_b1_10 X_N_ao21_1_b1_10 0 {load}

.tran 10p {cycles*period + quarter}

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
run
wrdata ecrl_buf_1.energy.txt v(PC) i(Vpc) v(X) v(X_N)
wrdata ecrl_buf_2.energy.txt v(PC_2) i(Vpc_2) v(X_2) v(X_N_2)
wrdata ecrl_and2_1_a_1.energy.txt v(PC_and2_1_a_1) i(Vpc_and2_1_a_1) v(X_and2_1_a_1) v(X_N_and2_1_a_1)
wrdata ecrl_and2_1_b_1.energy.txt v(PC_and2_1_b_1) i(Vpc_and2_1_b_1) v(X_and2_1_b_1) v(X_N_and2_1_b_1)
wrdata ecrl_ao21_1_a1_10.energy.txt v(PC_ao21_1_a1_10) i(Vpc_ao21_1_a1_10) v(X_ao21_1_a1_10) v(X_N_ao21_1_a1_10)
wrdata ecrl_ao21_1_a2_10.energy.txt v(PC_ao21_1_a2_10) i(Vpc_ao21_1_a2_10) v(X_ao21_1_a2_10) v(X_N_ao21_1_a2_10)
wrdata ecrl_ao21_1_b1_00.energy.txt v(PC_ao21_1_b1_00) i(Vpc_ao21_1_b1_00) v(X_ao21_1_b1_00) v(X_N_ao21_1_b1_00)
wrdata ecrl_ao21_1_b1_01.energy.txt v(PC_ao21_1_b1_01) i(Vpc_ao21_1_b1_01) v(X_ao21_1_b1_01) v(X_N_ao21_1_b1_01)
wrdata ecrl_ao21_1_b1_10.energy.txt v(PC_ao21_1_b1_10) i(Vpc_ao21_1_b1_10) v(X_ao21_1_b1_10) v(X_N_ao21_1_b1_10)

* the last ten cycles, each from the middle of a wait quarter, where PC sits at 0 and draws nothing
let stop = cycles*period + quarter/2
let start = stop - 10*period
let pc_power = -v(PC)*i(Vpc)
let input_power = -v(A)*i(Va) - v(A_N)*i(Van)
meas tran pc_ten_cycles integ pc_power from=$&start to=$&stop
meas tran input_ten_cycles integ input_power from=$&start to=$&stop
let energy_ten = pc_ten_cycles/10*1e15
let input_ten = input_ten_cycles/10*1e15
echo "ecrl_buf_1_energy_ten_fj = $&energy_ten"
echo "ecrl_buf_1_input_ten_fj = $&input_ten"
let pc_power_2 = -v(PC_2)*i(Vpc_2)
meas tran pc_ten_cycles_2 integ pc_power_2 from=$&start to=$&stop
let energy_ten_2 = pc_ten_cycles_2/10*1e15
echo "ecrl_buf_2_energy_ten_fj = $&energy_ten_2"
let pc_power_and2_1_a_1 = -v(PC_and2_1_a_1)*i(Vpc_and2_1_a_1)
meas tran pc_ten_cycles_and2_1_a_1 integ pc_power_and2_1_a_1 from=$&start to=$&stop
let energy_ten_and2_1_a_1 = pc_ten_cycles_and2_1_a_1/10*1e15
echo "ecrl_and2_1_a_1_energy_ten_fj = $&energy_ten_and2_1_a_1"
let pc_power_and2_1_b_1 = -v(PC_and2_1_b_1)*i(Vpc_and2_1_b_1)
meas tran pc_ten_cycles_and2_1_b_1 integ pc_power_and2_1_b_1 from=$&start to=$&stop
let energy_ten_and2_1_b_1 = pc_ten_cycles_and2_1_b_1/10*1e15
echo "ecrl_and2_1_b_1_energy_ten_fj = $&energy_ten_and2_1_b_1"
let pc_power_ao21_1_a1_10 = -v(PC_ao21_1_a1_10)*i(Vpc_ao21_1_a1_10)
meas tran pc_ten_cycles_ao21_1_a1_10 integ pc_power_ao21_1_a1_10 from=$&start to=$&stop
let energy_ten_ao21_1_a1_10 = pc_ten_cycles_ao21_1_a1_10/10*1e15
echo "ecrl_ao21_1_a1_10_energy_ten_fj = $&energy_ten_ao21_1_a1_10"
let pc_power_ao21_1_a2_10 = -v(PC_ao21_1_a2_10)*i(Vpc_ao21_1_a2_10)
meas tran pc_ten_cycles_ao21_1_a2_10 integ pc_power_ao21_1_a2_10 from=$&start to=$&stop
let energy_ten_ao21_1_a2_10 = pc_ten_cycles_ao21_1_a2_10/10*1e15
echo "ecrl_ao21_1_a2_10_energy_ten_fj = $&energy_ten_ao21_1_a2_10"
let pc_power_ao21_1_b1_00 = -v(PC_ao21_1_b1_00)*i(Vpc_ao21_1_b1_00)
meas tran pc_ten_cycles_ao21_1_b1_00 integ pc_power_ao21_1_b1_00 from=$&start to=$&stop
let energy_ten_ao21_1_b1_00 = pc_ten_cycles_ao21_1_b1_00/10*1e15
echo "ecrl_ao21_1_b1_00_energy_ten_fj = $&energy_ten_ao21_1_b1_00"
let pc_power_ao21_1_b1_01 = -v(PC_ao21_1_b1_01)*i(Vpc_ao21_1_b1_01)
meas tran pc_ten_cycles_ao21_1_b1_01 integ pc_power_ao21_1_b1_01 from=$&start to=$&stop
let energy_ten_ao21_1_b1_01 = pc_ten_cycles_ao21_1_b1_01/10*1e15
echo "ecrl_ao21_1_b1_01_energy_ten_fj = $&energy_ten_ao21_1_b1_01"
let pc_power_ao21_1_b1_10 = -v(PC_ao21_1_b1_10)*i(Vpc_ao21_1_b1_10)
meas tran pc_ten_cycles_ao21_1_b1_10 integ pc_power_ao21_1_b1_10 from=$&start to=$&stop
let energy_ten_ao21_1_b1_10 = pc_ten_cycles_ao21_1_b1_10/10*1e15
echo "ecrl_ao21_1_b1_10_energy_ten_fj = $&energy_ten_ao21_1_b1_10"

* meas clips a window at the transient's end without a word, so the reader checks where it ends
let window_end = stop*1e9
echo "ecrl_buf_1_window_end_ns = $&window_end"
echo "ecrl_buf_2_window_end_ns = $&window_end"
echo "ecrl_and2_1_a_1_window_end_ns = $&window_end"
echo "ecrl_and2_1_b_1_window_end_ns = $&window_end"
echo "ecrl_ao21_1_a1_10_window_end_ns = $&window_end"
echo "ecrl_ao21_1_a2_10_window_end_ns = $&window_end"
echo "ecrl_ao21_1_b1_00_window_end_ns = $&window_end"
echo "ecrl_ao21_1_b1_01_window_end_ns = $&window_end"
echo "ecrl_ao21_1_b1_10_window_end_ns = $&window_end"
.endc
.end
