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

* each gate copy alternates two valid vectors on which X differs, the one that raises X in even
* cycles; a pair that changes follows TOGGLE, and a pair held at one value carries it every cycle
* a copy's nets end in its cell and its two vectors
Vtoggle TOGGLE 0 PULSE(0 {vdd} 0 {quarter} {quarter} {quarter} {2*period})
Vtoggle_n TOGGLE_N 0 PULSE(0 {vdd} {period} {quarter} {quarter} {quarter} {2*period})
Vone ONE 0 PULSE(0 {vdd} 0 {quarter} {quarter} {quarter} {period})

* ecrl_and2_1, A B = 11 and 10
Vpc_and2_1_11_10 PC_and2_1_11_10 0 PULSE(0 {vdd} {quarter} {quarter} {quarter} {quarter} {period})
xdut_and2_1_11_10 ONE 0 TOGGLE TOGGLE_N PC_and2_1_11_10 0 0 VPWR VPWR X_and2_1_11_10 X_N_and2_1_11_10 ecrl_and2_1
Cx_and2_1_11_10 X_and2_1_11_10 0 {load}
Cxn_and2_1_11_10 X_N_and2_1_11_10 0 {load}

* ecrl_and2_1, A B = 11 and 01
Vpc_and2_1_11_01 PC_and2_1_11_01 0 PULSE(0 {vdd} {quarter} {quarter} {quarter} {quarter} {period})
xdut_and2_1_11_01 TOGGLE TOGGLE_N ONE 0 PC_and2_1_11_01 0 0 VPWR VPWR X_and2_1_11_01 X_N_and2_1_11_01 ecrl_and2_1
Cx_and2_1_11_01 X_and2_1_11_01 0 {load}
Cxn_and2_1_11_01 X_N_and2_1_11_01 0 {load}

* ecrl_and2_1, A B = 11 and 00
Vpc_and2_1_11_00 PC_and2_1_11_00 0 PULSE(0 {vdd} {quarter} {quarter} {quarter} {quarter} {period})
xdut_and2_1_11_00 TOGGLE TOGGLE_N TOGGLE TOGGLE_N PC_and2_1_11_00 0 0 VPWR VPWR X_and2_1_11_00 X_N_and2_1_11_00 ecrl_and2_1
Cx_and2_1_11_00 X_and2_1_11_00 0 {load}
Cxn_and2_1_11_00 X_N_and2_1_11_00 0 {load}

* ecrl_ao21_1, A1 A2 B1 = 111 and 100
Vpc_ao21_1_111_100 PC_ao21_1_111_100 0 PULSE(0 {vdd} {quarter} {quarter} {quarter} {quarter} {period})
xdut_ao21_1_111_100 ONE 0 TOGGLE TOGGLE_N TOGGLE TOGGLE_N PC_ao21_1_111_100 0 0 VPWR VPWR X_ao21_1_111_100 X_N_ao21_1_111_100 ecrl_ao21_1
Cx_ao21_1_111_100 X_ao21_1_111_100 0 {load}
Cxn_ao21_1_111_100 X_N_ao21_1_111_100 0 {load}

* ecrl_ao21_1, A1 A2 B1 = 111 and 010
Vpc_ao21_1_111_010 PC_ao21_1_111_010 0 PULSE(0 {vdd} {quarter} {quarter} {quarter} {quarter} {period})
xdut_ao21_1_111_010 TOGGLE TOGGLE_N ONE 0 TOGGLE TOGGLE_N PC_ao21_1_111_010 0 0 VPWR VPWR X_ao21_1_111_010 X_N_ao21_1_111_010 ecrl_ao21_1
Cx_ao21_1_111_010 X_ao21_1_111_010 0 {load}
Cxn_ao21_1_111_010 X_N_ao21_1_111_010 0 {load}

* ecrl_ao21_1, A1 A2 B1 = 111 and 000
Vpc_ao21_1_111_000 PC_ao21_1_111_000 0 PULSE(0 {vdd} {quarter} {quarter} {quarter} {quarter} {period})
xdut_ao21_1_111_000 TOGGLE TOGGLE_N TOGGLE TOGGLE_N TOGGLE TOGGLE_N PC_ao21_1_111_000 0 0 VPWR VPWR X_ao21_1_111_000 X_N_ao21_1_111_000 ecrl_ao21_1
Cx_ao21_1_111_000 X_ao21_1_111_000 0 {load}
Cxn_ao21_1_111_000 X_N_ao21_1_111_000 0 {load}

* ecrl_ao21_1, A1 A2 B1 = 110 and 100
Vpc_ao21_1_110_100 PC_ao21_1_110_100 0 PULSE(0 {vdd} {quarter} {quarter} {quarter} {quarter} {period})
xdut_ao21_1_110_100 ONE 0 TOGGLE TOGGLE_N 0 ONE PC_ao21_1_110_100 0 0 VPWR VPWR X_ao21_1_110_100 X_N_ao21_1_110_100 ecrl_ao21_1
Cx_ao21_1_110_100 X_ao21_1_110_100 0 {load}
Cxn_ao21_1_110_100 X_N_ao21_1_110_100 0 {load}

* ecrl_ao21_1, A1 A2 B1 = 110 and 010
Vpc_ao21_1_110_010 PC_ao21_1_110_010 0 PULSE(0 {vdd} {quarter} {quarter} {quarter} {quarter} {period})
xdut_ao21_1_110_010 TOGGLE TOGGLE_N ONE 0 0 ONE PC_ao21_1_110_010 0 0 VPWR VPWR X_ao21_1_110_010 X_N_ao21_1_110_010 ecrl_ao21_1
Cx_ao21_1_110_010 X_ao21_1_110_010 0 {load}
Cxn_ao21_1_110_010 X_N_ao21_1_110_010 0 {load}

* ecrl_ao21_1, A1 A2 B1 = 110 and 000
Vpc_ao21_1_110_000 PC_ao21_1_110_000 0 PULSE(0 {vdd} {quarter} {quarter} {quarter} {quarter} {period})
xdut_ao21_1_110_000 TOGGLE TOGGLE_N TOGGLE TOGGLE_N 0 ONE PC_ao21_1_110_000 0 0 VPWR VPWR X_ao21_1_110_000 X_N_ao21_1_110_000 ecrl_ao21_1
Cx_ao21_1_110_000 X_ao21_1_110_000 0 {load}
Cxn_ao21_1_110_000 X_N_ao21_1_110_000 0 {load}

* ecrl_ao21_1, A1 A2 B1 = 101 and 100
Vpc_ao21_1_101_100 PC_ao21_1_101_100 0 PULSE(0 {vdd} {quarter} {quarter} {quarter} {quarter} {period})
xdut_ao21_1_101_100 ONE 0 0 ONE TOGGLE TOGGLE_N PC_ao21_1_101_100 0 0 VPWR VPWR X_ao21_1_101_100 X_N_ao21_1_101_100 ecrl_ao21_1
Cx_ao21_1_101_100 X_ao21_1_101_100 0 {load}
Cxn_ao21_1_101_100 X_N_ao21_1_101_100 0 {load}

* ecrl_ao21_1, A1 A2 B1 = 101 and 010
Vpc_ao21_1_101_010 PC_ao21_1_101_010 0 PULSE(0 {vdd} {quarter} {quarter} {quarter} {quarter} {period})
xdut_ao21_1_101_010 TOGGLE TOGGLE_N TOGGLE_N TOGGLE TOGGLE TOGGLE_N PC_ao21_1_101_010 0 0 VPWR VPWR X_ao21_1_101_010 X_N_ao21_1_101_010 ecrl_ao21_1
Cx_ao21_1_101_010 X_ao21_1_101_010 0 {load}
Cxn_ao21_1_101_010 X_N_ao21_1_101_010 0 {load}

* ecrl_ao21_1, A1 A2 B1 = 101 and 000
Vpc_ao21_1_101_000 PC_ao21_1_101_000 0 PULSE(0 {vdd} {quarter} {quarter} {quarter} {quarter} {period})
xdut_ao21_1_101_000 TOGGLE TOGGLE_N 0 ONE TOGGLE TOGGLE_N PC_ao21_1_101_000 0 0 VPWR VPWR X_ao21_1_101_000 X_N_ao21_1_101_000 ecrl_ao21_1
Cx_ao21_1_101_000 X_ao21_1_101_000 0 {load}
Cxn_ao21_1_101_000 X_N_ao21_1_101_000 0 {load}

* ecrl_ao21_1, A1 A2 B1 = 011 and 100
Vpc_ao21_1_011_100 PC_ao21_1_011_100 0 PULSE(0 {vdd} {quarter} {quarter} {quarter} {quarter} {period})
xdut_ao21_1_011_100 TOGGLE_N TOGGLE TOGGLE TOGGLE_N TOGGLE TOGGLE_N PC_ao21_1_011_100 0 0 VPWR VPWR X_ao21_1_011_100 X_N_ao21_1_011_100 ecrl_ao21_1
Cx_ao21_1_011_100 X_ao21_1_011_100 0 {load}
Cxn_ao21_1_011_100 X_N_ao21_1_011_100 0 {load}

* ecrl_ao21_1, A1 A2 B1 = 011 and 010
Vpc_ao21_1_011_010 PC_ao21_1_011_010 0 PULSE(0 {vdd} {quarter} {quarter} {quarter} {quarter} {period})
xdut_ao21_1_011_010 0 ONE ONE 0 TOGGLE TOGGLE_N PC_ao21_1_011_010 0 0 VPWR VPWR X_ao21_1_011_010 X_N_ao21_1_011_010 ecrl_ao21_1
Cx_ao21_1_011_010 X_ao21_1_011_010 0 {load}
Cxn_ao21_1_011_010 X_N_ao21_1_011_010 0 {load}

* ecrl_ao21_1, A1 A2 B1 = 011 and 000
Vpc_ao21_1_011_000 PC_ao21_1_011_000 0 PULSE(0 {vdd} {quarter} {quarter} {quarter} {quarter} {period})
xdut_ao21_1_011_000 0 ONE TOGGLE TOGGLE_N TOGGLE TOGGLE_N PC_ao21_1_011_000 0 0 VPWR VPWR X_ao21_1_011_000 X_N_ao21_1_011_000 ecrl_ao21_1
Cx_ao21_1_011_000 X_ao21_1_011_000 0 {load}
Cxn_ao21_1_011_000 X_N_ao21_1_011_000 0 {load}

* ecrl_ao21_1, A1 A2 B1 = 001 and 100
Vpc_ao21_1_001_100 PC_ao21_1_001_100 0 PULSE(0 {vdd} {quarter} {quarter} {quarter} {quarter} {period})
xdut_ao21_1_001_100 TOGGLE_N TOGGLE 0 ONE TOGGLE TOGGLE_N PC_ao21_1_001_100 0 0 VPWR VPWR X_ao21_1_001_100 X_N_ao21_1_001_100 ecrl_ao21_1
Cx_ao21_1_001_100 X_ao21_1_001_100 0 {load}
Cxn_ao21_1_001_100 X_N_ao21_1_001_100 0 {load}

* ecrl_ao21_1, A1 A2 B1 = 001 and 010
Vpc_ao21_1_001_010 PC_ao21_1_001_010 0 PULSE(0 {vdd} {quarter} {quarter} {quarter} {quarter} {period})
xdut_ao21_1_001_010 0 ONE TOGGLE_N TOGGLE TOGGLE TOGGLE_N PC_ao21_1_001_010 0 0 VPWR VPWR X_ao21_1_001_010 X_N_ao21_1_001_010 ecrl_ao21_1
Cx_ao21_1_001_010 X_ao21_1_001_010 0 {load}
Cxn_ao21_1_001_010 X_N_ao21_1_001_010 0 {load}

* ecrl_ao21_1, A1 A2 B1 = 001 and 000
Vpc_ao21_1_001_000 PC_ao21_1_001_000 0 PULSE(0 {vdd} {quarter} {quarter} {quarter} {quarter} {period})
xdut_ao21_1_001_000 0 ONE 0 ONE TOGGLE TOGGLE_N PC_ao21_1_001_000 0 0 VPWR VPWR X_ao21_1_001_000 X_N_ao21_1_001_000 ecrl_ao21_1
Cx_ao21_1_001_000 X_ao21_1_001_000 0 {load}
Cxn_ao21_1_001_000 X_N_ao21_1_001_000 0 {load}

.tran 10p {cycles*period + quarter}

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
run
wrdata ecrl_buf_1.energy.txt v(PC) i(Vpc) v(X) v(X_N)
wrdata ecrl_buf_2.energy.txt v(PC_2) i(Vpc_2) v(X_2) v(X_N_2)
wrdata ecrl_and2_1_11_10.energy.txt v(PC_and2_1_11_10) i(Vpc_and2_1_11_10) v(X_and2_1_11_10) v(X_N_and2_1_11_10)
wrdata ecrl_and2_1_11_01.energy.txt v(PC_and2_1_11_01) i(Vpc_and2_1_11_01) v(X_and2_1_11_01) v(X_N_and2_1_11_01)
wrdata ecrl_and2_1_11_00.energy.txt v(PC_and2_1_11_00) i(Vpc_and2_1_11_00) v(X_and2_1_11_00) v(X_N_and2_1_11_00)
wrdata ecrl_ao21_1_111_100.energy.txt v(PC_ao21_1_111_100) i(Vpc_ao21_1_111_100) v(X_ao21_1_111_100) v(X_N_ao21_1_111_100)
wrdata ecrl_ao21_1_111_010.energy.txt v(PC_ao21_1_111_010) i(Vpc_ao21_1_111_010) v(X_ao21_1_111_010) v(X_N_ao21_1_111_010)
wrdata ecrl_ao21_1_111_000.energy.txt v(PC_ao21_1_111_000) i(Vpc_ao21_1_111_000) v(X_ao21_1_111_000) v(X_N_ao21_1_111_000)
wrdata ecrl_ao21_1_110_100.energy.txt v(PC_ao21_1_110_100) i(Vpc_ao21_1_110_100) v(X_ao21_1_110_100) v(X_N_ao21_1_110_100)
wrdata ecrl_ao21_1_110_010.energy.txt v(PC_ao21_1_110_010) i(Vpc_ao21_1_110_010) v(X_ao21_1_110_010) v(X_N_ao21_1_110_010)
wrdata ecrl_ao21_1_110_000.energy.txt v(PC_ao21_1_110_000) i(Vpc_ao21_1_110_000) v(X_ao21_1_110_000) v(X_N_ao21_1_110_000)
wrdata ecrl_ao21_1_101_100.energy.txt v(PC_ao21_1_101_100) i(Vpc_ao21_1_101_100) v(X_ao21_1_101_100) v(X_N_ao21_1_101_100)
wrdata ecrl_ao21_1_101_010.energy.txt v(PC_ao21_1_101_010) i(Vpc_ao21_1_101_010) v(X_ao21_1_101_010) v(X_N_ao21_1_101_010)
wrdata ecrl_ao21_1_101_000.energy.txt v(PC_ao21_1_101_000) i(Vpc_ao21_1_101_000) v(X_ao21_1_101_000) v(X_N_ao21_1_101_000)
wrdata ecrl_ao21_1_011_100.energy.txt v(PC_ao21_1_011_100) i(Vpc_ao21_1_011_100) v(X_ao21_1_011_100) v(X_N_ao21_1_011_100)
wrdata ecrl_ao21_1_011_010.energy.txt v(PC_ao21_1_011_010) i(Vpc_ao21_1_011_010) v(X_ao21_1_011_010) v(X_N_ao21_1_011_010)
wrdata ecrl_ao21_1_011_000.energy.txt v(PC_ao21_1_011_000) i(Vpc_ao21_1_011_000) v(X_ao21_1_011_000) v(X_N_ao21_1_011_000)
wrdata ecrl_ao21_1_001_100.energy.txt v(PC_ao21_1_001_100) i(Vpc_ao21_1_001_100) v(X_ao21_1_001_100) v(X_N_ao21_1_001_100)
wrdata ecrl_ao21_1_001_010.energy.txt v(PC_ao21_1_001_010) i(Vpc_ao21_1_001_010) v(X_ao21_1_001_010) v(X_N_ao21_1_001_010)
wrdata ecrl_ao21_1_001_000.energy.txt v(PC_ao21_1_001_000) i(Vpc_ao21_1_001_000) v(X_ao21_1_001_000) v(X_N_ao21_1_001_000)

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
let pc_power_and2_1_11_10 = -v(PC_and2_1_11_10)*i(Vpc_and2_1_11_10)
meas tran pc_ten_cycles_and2_1_11_10 integ pc_power_and2_1_11_10 from=$&start to=$&stop
let energy_ten_and2_1_11_10 = pc_ten_cycles_and2_1_11_10/10*1e15
echo "ecrl_and2_1_11_10_energy_ten_fj = $&energy_ten_and2_1_11_10"
let pc_power_and2_1_11_01 = -v(PC_and2_1_11_01)*i(Vpc_and2_1_11_01)
meas tran pc_ten_cycles_and2_1_11_01 integ pc_power_and2_1_11_01 from=$&start to=$&stop
let energy_ten_and2_1_11_01 = pc_ten_cycles_and2_1_11_01/10*1e15
echo "ecrl_and2_1_11_01_energy_ten_fj = $&energy_ten_and2_1_11_01"
let pc_power_and2_1_11_00 = -v(PC_and2_1_11_00)*i(Vpc_and2_1_11_00)
meas tran pc_ten_cycles_and2_1_11_00 integ pc_power_and2_1_11_00 from=$&start to=$&stop
let energy_ten_and2_1_11_00 = pc_ten_cycles_and2_1_11_00/10*1e15
echo "ecrl_and2_1_11_00_energy_ten_fj = $&energy_ten_and2_1_11_00"
let pc_power_ao21_1_111_100 = -v(PC_ao21_1_111_100)*i(Vpc_ao21_1_111_100)
meas tran pc_ten_cycles_ao21_1_111_100 integ pc_power_ao21_1_111_100 from=$&start to=$&stop
let energy_ten_ao21_1_111_100 = pc_ten_cycles_ao21_1_111_100/10*1e15
echo "ecrl_ao21_1_111_100_energy_ten_fj = $&energy_ten_ao21_1_111_100"
let pc_power_ao21_1_111_010 = -v(PC_ao21_1_111_010)*i(Vpc_ao21_1_111_010)
meas tran pc_ten_cycles_ao21_1_111_010 integ pc_power_ao21_1_111_010 from=$&start to=$&stop
let energy_ten_ao21_1_111_010 = pc_ten_cycles_ao21_1_111_010/10*1e15
echo "ecrl_ao21_1_111_010_energy_ten_fj = $&energy_ten_ao21_1_111_010"
let pc_power_ao21_1_111_000 = -v(PC_ao21_1_111_000)*i(Vpc_ao21_1_111_000)
meas tran pc_ten_cycles_ao21_1_111_000 integ pc_power_ao21_1_111_000 from=$&start to=$&stop
let energy_ten_ao21_1_111_000 = pc_ten_cycles_ao21_1_111_000/10*1e15
echo "ecrl_ao21_1_111_000_energy_ten_fj = $&energy_ten_ao21_1_111_000"
let pc_power_ao21_1_110_100 = -v(PC_ao21_1_110_100)*i(Vpc_ao21_1_110_100)
meas tran pc_ten_cycles_ao21_1_110_100 integ pc_power_ao21_1_110_100 from=$&start to=$&stop
let energy_ten_ao21_1_110_100 = pc_ten_cycles_ao21_1_110_100/10*1e15
echo "ecrl_ao21_1_110_100_energy_ten_fj = $&energy_ten_ao21_1_110_100"
let pc_power_ao21_1_110_010 = -v(PC_ao21_1_110_010)*i(Vpc_ao21_1_110_010)
meas tran pc_ten_cycles_ao21_1_110_010 integ pc_power_ao21_1_110_010 from=$&start to=$&stop
let energy_ten_ao21_1_110_010 = pc_ten_cycles_ao21_1_110_010/10*1e15
echo "ecrl_ao21_1_110_010_energy_ten_fj = $&energy_ten_ao21_1_110_010"
let pc_power_ao21_1_110_000 = -v(PC_ao21_1_110_000)*i(Vpc_ao21_1_110_000)
meas tran pc_ten_cycles_ao21_1_110_000 integ pc_power_ao21_1_110_000 from=$&start to=$&stop
let energy_ten_ao21_1_110_000 = pc_ten_cycles_ao21_1_110_000/10*1e15
echo "ecrl_ao21_1_110_000_energy_ten_fj = $&energy_ten_ao21_1_110_000"
let pc_power_ao21_1_101_100 = -v(PC_ao21_1_101_100)*i(Vpc_ao21_1_101_100)
meas tran pc_ten_cycles_ao21_1_101_100 integ pc_power_ao21_1_101_100 from=$&start to=$&stop
let energy_ten_ao21_1_101_100 = pc_ten_cycles_ao21_1_101_100/10*1e15
echo "ecrl_ao21_1_101_100_energy_ten_fj = $&energy_ten_ao21_1_101_100"
let pc_power_ao21_1_101_010 = -v(PC_ao21_1_101_010)*i(Vpc_ao21_1_101_010)
meas tran pc_ten_cycles_ao21_1_101_010 integ pc_power_ao21_1_101_010 from=$&start to=$&stop
let energy_ten_ao21_1_101_010 = pc_ten_cycles_ao21_1_101_010/10*1e15
echo "ecrl_ao21_1_101_010_energy_ten_fj = $&energy_ten_ao21_1_101_010"
let pc_power_ao21_1_101_000 = -v(PC_ao21_1_101_000)*i(Vpc_ao21_1_101_000)
meas tran pc_ten_cycles_ao21_1_101_000 integ pc_power_ao21_1_101_000 from=$&start to=$&stop
let energy_ten_ao21_1_101_000 = pc_ten_cycles_ao21_1_101_000/10*1e15
echo "ecrl_ao21_1_101_000_energy_ten_fj = $&energy_ten_ao21_1_101_000"
let pc_power_ao21_1_011_100 = -v(PC_ao21_1_011_100)*i(Vpc_ao21_1_011_100)
meas tran pc_ten_cycles_ao21_1_011_100 integ pc_power_ao21_1_011_100 from=$&start to=$&stop
let energy_ten_ao21_1_011_100 = pc_ten_cycles_ao21_1_011_100/10*1e15
echo "ecrl_ao21_1_011_100_energy_ten_fj = $&energy_ten_ao21_1_011_100"
let pc_power_ao21_1_011_010 = -v(PC_ao21_1_011_010)*i(Vpc_ao21_1_011_010)
meas tran pc_ten_cycles_ao21_1_011_010 integ pc_power_ao21_1_011_010 from=$&start to=$&stop
let energy_ten_ao21_1_011_010 = pc_ten_cycles_ao21_1_011_010/10*1e15
echo "ecrl_ao21_1_011_010_energy_ten_fj = $&energy_ten_ao21_1_011_010"
let pc_power_ao21_1_011_000 = -v(PC_ao21_1_011_000)*i(Vpc_ao21_1_011_000)
meas tran pc_ten_cycles_ao21_1_011_000 integ pc_power_ao21_1_011_000 from=$&start to=$&stop
let energy_ten_ao21_1_011_000 = pc_ten_cycles_ao21_1_011_000/10*1e15
echo "ecrl_ao21_1_011_000_energy_ten_fj = $&energy_ten_ao21_1_011_000"
let pc_power_ao21_1_001_100 = -v(PC_ao21_1_001_100)*i(Vpc_ao21_1_001_100)
meas tran pc_ten_cycles_ao21_1_001_100 integ pc_power_ao21_1_001_100 from=$&start to=$&stop
let energy_ten_ao21_1_001_100 = pc_ten_cycles_ao21_1_001_100/10*1e15
echo "ecrl_ao21_1_001_100_energy_ten_fj = $&energy_ten_ao21_1_001_100"
let pc_power_ao21_1_001_010 = -v(PC_ao21_1_001_010)*i(Vpc_ao21_1_001_010)
meas tran pc_ten_cycles_ao21_1_001_010 integ pc_power_ao21_1_001_010 from=$&start to=$&stop
let energy_ten_ao21_1_001_010 = pc_ten_cycles_ao21_1_001_010/10*1e15
echo "ecrl_ao21_1_001_010_energy_ten_fj = $&energy_ten_ao21_1_001_010"
let pc_power_ao21_1_001_000 = -v(PC_ao21_1_001_000)*i(Vpc_ao21_1_001_000)
meas tran pc_ten_cycles_ao21_1_001_000 integ pc_power_ao21_1_001_000 from=$&start to=$&stop
let energy_ten_ao21_1_001_000 = pc_ten_cycles_ao21_1_001_000/10*1e15
echo "ecrl_ao21_1_001_000_energy_ten_fj = $&energy_ten_ao21_1_001_000"

* meas clips a window at the transient's end without a word, so the reader checks where it ends
let window_end = stop*1e9
echo "ecrl_buf_1_window_end_ns = $&window_end"
echo "ecrl_buf_2_window_end_ns = $&window_end"
echo "ecrl_and2_1_11_10_window_end_ns = $&window_end"
echo "ecrl_and2_1_11_01_window_end_ns = $&window_end"
echo "ecrl_and2_1_11_00_window_end_ns = $&window_end"
echo "ecrl_ao21_1_111_100_window_end_ns = $&window_end"
echo "ecrl_ao21_1_111_010_window_end_ns = $&window_end"
echo "ecrl_ao21_1_111_000_window_end_ns = $&window_end"
echo "ecrl_ao21_1_110_100_window_end_ns = $&window_end"
echo "ecrl_ao21_1_110_010_window_end_ns = $&window_end"
echo "ecrl_ao21_1_110_000_window_end_ns = $&window_end"
echo "ecrl_ao21_1_101_100_window_end_ns = $&window_end"
echo "ecrl_ao21_1_101_010_window_end_ns = $&window_end"
echo "ecrl_ao21_1_101_000_window_end_ns = $&window_end"
echo "ecrl_ao21_1_011_100_window_end_ns = $&window_end"
echo "ecrl_ao21_1_011_010_window_end_ns = $&window_end"
echo "ecrl_ao21_1_011_000_window_end_ns = $&window_end"
echo "ecrl_ao21_1_001_100_window_end_ns = $&window_end"
echo "ecrl_ao21_1_001_010_window_end_ns = $&window_end"
echo "ecrl_ao21_1_001_000_window_end_ns = $&window_end"
.endc
.end
