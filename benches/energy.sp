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

.tran 10p {cycles*period + quarter}

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
run
wrdata ecrl_buf_1.energy.txt v(PC) i(Vpc) v(X) v(X_N)
wrdata ecrl_buf_2.energy.txt v(PC_2) i(Vpc_2) v(X_2) v(X_N_2)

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

* meas clips a window at the transient's end without a word, so the reader checks where it ends
let window_end = stop*1e9
echo "ecrl_buf_1_window_end_ns = $&window_end"
echo "ecrl_buf_2_window_end_ns = $&window_end"
.endc
.end
