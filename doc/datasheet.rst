.. written by ecrl/datasheet.py (make datasheet) from the runs named in it

Datasheet of ecrl_buf_1, ecrl_buf_2, ecrl_and2_1, ecrl_ao21_1 and ecrl_tap
==========================================================================

The logic cells are ecrl_buf_1, ecrl_buf_2, ecrl_and2_1 and ecrl_ao21_1. Each is a dual-rail gate built from a pair of
cross-coupled pfet_01v8 devices fed from PC and an nfet pull-down network on each output rail.
ecrl_tap ties the n-well to VPWR and the substrate to VGND and has no logic. Every figure below
comes from the extracted netlists (signoff extract) of commit 5a11cf5, with the combined
sky130A models, in the run named beside it.

Cells
-----

===========  ==================  =====  =========  ===========  ===================  =====  ==========  =======================  ==============
cell         function            drive  load (fF)  latch pfets  pull-downs (X_N, X)  sites  area (um2)  high-speed cell          its area (um2)
===========  ==================  =====  =========  ===========  ===================  =====  ==========  =======================  ==============
ecrl_buf_1   X = A               1      5          0.42 um      0.42 um, 0.42 um     9      14.3856     sky130_fd_sc_hs__buf_1   6.3936
ecrl_buf_2   X = A               2      10         2 x 0.43 um  0.51 um, 0.51 um     11     17.5824     sky130_fd_sc_hs__buf_2   7.9920
ecrl_and2_1  X = A & B           1      5          0.42 um      0.42 um, 0.42 um     11     17.5824     sky130_fd_sc_hs__and2_1  7.9920
ecrl_ao21_1  X = (A1 & A2) | B1  1      5          0.42 um      0.42 um, 0.42 um     13     20.7792     sky130_fd_sc_hs__a21o_1  11.1888
ecrl_tap     well ties           -      -          -            -                    1      1.5984      -                        -
===========  ==================  =====  =========  ===========  ===================  =====  ==========  =======================  ==============

A site is 0.48 um by 3.33 um (rules/ecrl_sky130.toml), and the area is the sites times the
site, as the Liberty files and the LEF abstracts state it. The widths are those of cells/sizes.toml,
each device as equal fingers with L = 0.15 um. The load is max_capacitance, the load for which
the working range holds. Beside each cell stands the high-speed standard cell of the kit with
the same function and drive, single-rail and static, with its area as its library states it
(run hs).

Runs
----

================  ===================================================================  ==================================================================
run               command                                                              what it measures
================  ===================================================================  ==================================================================
range             python3 -m ecrl.working_range                                        residual and swing against the PC quarter
characterisation  python3 -m ecrl.characterise                                         Liberty tables, one session per cell and corner
dc                python3 -m ecrl.dc run                                               benches/dc.sp, the DC study
energy            benches/energy.sp and ecrl/energy.py                                 energy per cycle, every logic cell in one run
tap               benches/tap.sp and ecrl/tap.py                                       leakage and ties of ecrl_tap
fourphase         python3 -m ecrl.fourphase                                            transistors against the Verilog model, per cell and corner
hs                $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib  areas of the high-speed cells, as the platform library states them
================  ===================================================================  ==================================================================

All were run by `make datasheet` on commit 5a11cf5.

Conditions
----------

============  =======  =======  ===============
corner        process  vdd (V)  temperature (C)
============  =======  =======  ===============
tt_025C_1v80  tt       1.8      25
ss_100C_1v60  ss       1.6      100
============  =======  =======  ===============

Working range of PC
-------------------

The residual is the highest level of a recovered rail in the wait quarter, and the swing is
the lowest level of the rising rail at the middle of the hold quarter, each the worse of
toggling and repeating data, with 5 fF times the drive on each rail. The study runs ecrl_buf_1, ecrl_buf_2, ecrl_and2_1 and ecrl_ao21_1
at both corners and takes the worst cell at each quarter (run range). The stated low level is
0.9 V at both corners, and the swing must reach 1.62 V at tt and 1.44 V at ss.

**The working range is 0.7 ns to 20 ns quarters.**

============  ===============  ============  ===============  ============  =====
quarter (ns)  tt residual (V)  tt swing (V)  ss residual (V)  ss swing (V)  range
============  ===============  ============  ===============  ============  =====
0.2           1.196            0.960         1.100            0.404         out
0.3           1.041            1.420         1.125            0.789         out
0.5           0.901            1.743         0.931            1.355         out
0.7           0.857            1.786         0.836            1.543         in
1             0.841            1.794         0.776            1.589         in
1.5           0.824            1.796         0.732            1.595         in
2             0.811            1.797         0.718            1.596         in
3             0.793            1.798         0.703            1.598         in
5             0.771            1.799         0.682            1.599         in
7             0.757            1.799         0.667            1.599         in
10            0.742            1.799         0.650            1.599         in
14            0.728            1.800         0.634            1.600         in
20            0.712            1.800         0.617            1.600         in
============  ===============  ============  ===============  ============  =====

Each cell at the ends of the range and at the studied quarters just outside them:

===========  ============  ===============  ============  ===============  ============  =====
cell         quarter (ns)  tt residual (V)  tt swing (V)  ss residual (V)  ss swing (V)  range
===========  ============  ===============  ============  ===============  ============  =====
ecrl_buf_1   0.5           0.892            1.770         0.890            1.460         in
ecrl_buf_1   0.7           0.840            1.797         0.823            1.571         in
ecrl_buf_1   20            0.597            1.800         0.539            1.600         in
ecrl_buf_2   0.5           0.876            1.779         0.876            1.489         in
ecrl_buf_2   0.7           0.826            1.798         0.807            1.581         in
ecrl_buf_2   20            0.589            1.800         0.529            1.600         in
ecrl_and2_1  0.5           0.896            1.751         0.927            1.355         out
ecrl_and2_1  0.7           0.844            1.794         0.826            1.546         in
ecrl_and2_1  20            0.649            1.800         0.562            1.600         in
ecrl_ao21_1  0.5           0.901            1.743         0.931            1.355         out
ecrl_ao21_1  0.7           0.857            1.786         0.836            1.543         in
ecrl_ao21_1  20            0.712            1.800         0.617            1.600         in
===========  ============  ===============  ============  ===============  ============  =====

At 0.5 ns, next to the shortest end, ecrl_and2_1 at ss_100C_1v60, ecrl_ao21_1 at tt_025C_1v80 and ecrl_ao21_1 at ss_100C_1v60 fail.
The longest end is the longest quarter studied.
The worst figures at each end of the range come from these cells:

============  ============  ============  ===========  =========  ===========
quarter (ns)  corner        residual (V)  set by       swing (V)  set by
============  ============  ============  ===========  =========  ===========
0.7           tt_025C_1v80  0.857         ecrl_ao21_1  1.786      ecrl_ao21_1
0.7           ss_100C_1v60  0.836         ecrl_ao21_1  1.543      ecrl_ao21_1
20            tt_025C_1v80  0.712         ecrl_ao21_1  1.800      ecrl_ao21_1
20            ss_100C_1v60  0.617         ecrl_ao21_1  1.600      ecrl_ao21_1
============  ============  ============  ===========  =========  ===========

DC study
--------

PC is held at vdd and the differential input of one pair, vd = v(A) - v(A_N) for pair A, is
swept both ways at a common mode of vdd/2 (run dc). The other pairs of a gate sit at every
vector under which X follows the swept pair, and the worst is taken. Each sweep steps 20 mV
from rail to rail and 2 mV within 40 mV of its jump, so the gain is a lower bound quoted with
the 2 mV step. Rest current is the worst valid vector at the rails, and crowbar current the
worse branch with every input at vdd/2.

===========  ===========  ============  ===============  ===========  ============  ===============
cell         tt flip (V)  tt rest (nA)  tt crowbar (uA)  ss flip (V)  ss rest (nA)  ss crowbar (uA)
===========  ===========  ============  ===============  ===========  ============  ===============
ecrl_buf_1   0.4329       0.0133        17.42            0.4537       0.1220        4.16
ecrl_buf_2   0.5995       0.0295        21.69            0.5499       0.2898        6.07
ecrl_and2_1  0.5872       0.0160        32.64            0.5418       0.1253        8.13
ecrl_ao21_1  0.5872       0.0192        22.80            0.5418       0.1289        5.30
===========  ===========  ============  ===============  ===========  ============  ===============

Each sweep, with its flip points both ways, the points where the slope is 1, and the peak
gain, at tt and then ss:

===========  ===================  =========  ===========  =================  ===================  =======  =========  ===========  =================  ===================  =======
cell         pair (others)        tt up (V)  tt down (V)  tt slope 1 up (V)  tt slope 1 down (V)  tt gain  ss up (V)  ss down (V)  ss slope 1 up (V)  ss slope 1 down (V)  ss gain
===========  ===================  =========  ===========  =================  ===================  =======  =========  ===========  =================  ===================  =======
ecrl_buf_1   A                    0.4329     -0.4329      0.281              -0.281               1482     0.4537     -0.4537      0.393              -0.393               1410
ecrl_buf_2   A                    0.5995     -0.5995      0.556              -0.556               1556     0.5499     -0.5499      0.511              -0.511               1439
ecrl_and2_1  A (B = 1)            0.5872     -0.4329      0.540              -0.281               1536     0.5418     -0.4537      0.507              -0.393               1444
ecrl_and2_1  B (A = 1)            0.5050     -0.4329      0.395              -0.281               1510     0.5119     -0.4537      0.464              -0.393               1434
ecrl_ao21_1  A1 (A2 = 1, B1 = 0)  0.5872     -0.5872      0.540              -0.540               1535     0.5418     -0.5418      0.506              -0.506               1443
ecrl_ao21_1  A2 (A1 = 1, B1 = 0)  0.5050     -0.5872      0.395              -0.540               1536     0.5119     -0.5418      0.464              -0.507               1444
ecrl_ao21_1  B1 (A1 = 0, A2 = 0)  0.4329     -0.4890      0.281              -0.361               1507     0.4537     -0.5038      0.393              -0.453               1433
ecrl_ao21_1  B1 (A1 = 0, A2 = 1)  0.4329     -0.5050      0.281              -0.395               1510     0.4537     -0.5119      0.393              -0.464               1434
ecrl_ao21_1  B1 (A1 = 1, A2 = 0)  0.4329     -0.5050      0.281              -0.395               1510     0.4537     -0.5119      0.393              -0.464               1434
===========  ===================  =========  ===========  =================  ===================  =======  =========  ===========  =================  ===================  =======

Energy
------

Energy drawn from PC per cycle with the data toggling every cycle, 5 ns quarters and 5 fF
times the drive on each rail (run energy). A gate alternates, one each cycle, every two valid
vectors on which X differs, and its figure is the worst copy. Each copy's figure is
the larger of two consecutive cycles, whose mean is checked against ngspice's own integral
over ten cycles. The deck integrates the power of ecrl_buf_1's inputs only, so the balance
against the sum of the devices' dissipation is shown for ecrl_buf_1 alone.

===========  ===================  =======  ==============  ===========  ===============  =======  ==============  ===========  ===============
cell         vectors              tt (fJ)  tt cycles (fJ)  tt ten (fJ)  tt residual (V)  ss (fJ)  ss cycles (fJ)  ss ten (fJ)  ss residual (V)
===========  ===================  =======  ==============  ===========  ===============  =======  ==============  ===========  ===============
ecrl_buf_1   A                    11.14    11.14, 11.00    11.07        0.673            9.84     9.84, 9.68      9.76         0.627
ecrl_buf_2   A                    20.16    20.16, 20.14    20.15        0.664            17.63    17.63, 17.55    17.59        0.617
ecrl_and2_1  A B = 11, 10         11.89    11.89, 9.98     10.94        0.675            10.63    10.63, 9.31     9.97         0.629
ecrl_and2_1  A B = 11, 01         11.68    11.68, 11.38    11.53        0.679            10.44    10.44, 10.02    10.23        0.633
ecrl_and2_1  A B = 11, 00         12.56    12.56, 11.20    11.88        0.664            11.19    11.19, 9.83     10.51        0.620
ecrl_ao21_1  A1 A2 B1 = 111, 100  11.97    11.97, 10.94    11.45        0.666            10.63    10.63, 10.29    10.46        0.621
ecrl_ao21_1  A1 A2 B1 = 111, 010  12.89    11.59, 12.89    12.24        0.675            11.43    10.32, 11.43    10.87        0.629
ecrl_ao21_1  A1 A2 B1 = 111, 000  12.97    12.97, 12.55    12.76        0.656            11.48    11.48, 11.09    11.29        0.613
ecrl_ao21_1  A1 A2 B1 = 110, 100  12.55    12.55, 10.49    11.52        0.672            11.23    11.23, 9.86     10.55        0.628
ecrl_ao21_1  A1 A2 B1 = 110, 010  12.12    12.12, 12.03    12.08        0.675            10.85    10.85, 10.72    10.78        0.629
ecrl_ao21_1  A1 A2 B1 = 110, 000  13.70    13.70, 11.75    12.73        0.672            12.25    12.25, 10.44    11.34        0.628
ecrl_ao21_1  A1 A2 B1 = 101, 100  11.39    11.39, 10.75    11.07        0.666            10.62    10.62, 10.12    10.37        0.621
ecrl_ao21_1  A1 A2 B1 = 101, 010  12.95    11.18, 12.95    12.07        0.675            11.49    10.41, 11.49    10.95        0.629
ecrl_ao21_1  A1 A2 B1 = 101, 000  12.61    12.19, 12.61    12.40        0.655            11.41    11.41, 11.15    11.28        0.612
ecrl_ao21_1  A1 A2 B1 = 011, 100  11.65    11.65, 10.21    10.93        0.675            10.88    10.88, 9.57     10.22        0.630
ecrl_ao21_1  A1 A2 B1 = 011, 010  11.92    11.43, 11.92    11.68        0.675            10.65    10.65, 10.60    10.63        0.630
ecrl_ao21_1  A1 A2 B1 = 011, 000  12.53    12.53, 11.65    12.09        0.675            11.73    11.73, 10.33    11.03        0.630
ecrl_ao21_1  A1 A2 B1 = 001, 100  10.52    10.52, 8.93     9.73         0.675            9.79     9.79, 8.35      9.07         0.631
ecrl_ao21_1  A1 A2 B1 = 001, 010  11.91    10.40, 11.91    11.15        0.675            10.58    9.65, 10.58     10.12        0.631
ecrl_ao21_1  A1 A2 B1 = 001, 000  11.63    11.02, 11.63    11.32        0.675            10.35    10.35, 10.31    10.33        0.631
===========  ===================  =======  ==============  ===========  ===============  =======  ==============  ===========  ===============

Each cell's figure, the worst copy:

===========  =================  =================
cell         tt_025C_1v80 (fJ)  ss_100C_1v60 (fJ)
===========  =================  =================
ecrl_buf_1   11.14              9.84
ecrl_buf_2   20.16              17.63
ecrl_and2_1  12.56              11.19
ecrl_ao21_1  13.70              12.25
===========  =================  =================

The devices of ecrl_buf_1 dissipate 11.22 fJ at tt_025C_1v80 and 9.91 fJ at ss_100C_1v60 in the first measured cycle.

Timing
------

The library files lib/ecrl__CORNER.lib hold these tables (run characterisation). PC and every
input edge were straight ramps one quarter long, and the PC transition is 0.3 times the quarter.
Delays are taken at 50% of vdd on rising edges and 75% on falling ones, and slews between 60% and 90%, because a recovering
rail stops at its residual. Every edge follows three cycles of data, and the worse of toggled
and repeated data is taken. Each table gives X, and the heading gives the largest difference
of the X_N delays from X's.

**ecrl_buf_1, tt_025C_1v80**, X (X_N delays within 6.0%), delays and slews in ns:

============  =========  ==========  =========  ==========  =========  ==============
quarter (ns)  load (fF)  rise delay  rise slew  fall delay  fall slew  PC energy (fJ)
============  =========  ==========  =========  ==========  =========  ==============
0.7           0.5        0.218       0.140      0.024       0.220      8.32
0.7           2          0.258       0.140      0.044       0.237      11.49
0.7           5          0.315       0.156      0.083       0.280      19.69
3.74          0.5        0.530       1.031      0.025       1.133      7.86
3.74          2          0.660       0.970      0.046       1.152      9.12
3.74          5          0.823       0.900      0.088       1.194      11.84
20            0.5        0.977       5.954      0.025       6.011      8.51
20            2          1.424       5.922      0.047       6.032      10.22
20            5          1.953       5.837      0.090       6.081      9.03
============  =========  ==========  =========  ==========  =========  ==============

**ecrl_buf_1, ss_100C_1v60**, X (X_N delays within 5.7%), delays and slews in ns:

============  =========  ==========  =========  ==========  =========  ==============
quarter (ns)  load (fF)  rise delay  rise slew  fall delay  fall slew  PC energy (fJ)
============  =========  ==========  =========  ==========  =========  ==============
0.7           0.5        0.271       0.128      0.034       0.228      7.65
0.7           2          0.313       0.137      0.062       0.256      10.53
0.7           5          0.376       0.178      0.115       0.336      17.87
3.74          0.5        0.696       0.944      0.036       1.142      6.08
3.74          2          0.836       0.877      0.066       1.173      7.27
3.74          5          1.019       0.809      0.127       1.244      10.63
20            0.5        1.472       5.916      0.036       6.021      4.88
20            2          1.994       5.837      0.068       6.056      6.28
20            5          2.609       5.603      0.132       6.140      7.34
============  =========  ==========  =========  ==========  =========  ==============

Setup and hold of each input against the 50% point of the PC rise, in ns. A negative setup
lets the input arrive after that point. The step is the search's last bracket, and where every
staggered copy of a search passed, the far end of the search bounds the limit from above and
the table says bound.

**ecrl_buf_1, tt_025C_1v80**, setup and hold:

==================  ===============  ================  =================
input, limit, edge  0.7 ns           3.74 ns           20 ns
==================  ===============  ================  =================
A hold fall         0.124 (1.8 ps)   -0.483 (9.5 ps)   -4.000 (bound)
A hold rise         1.002 (5.6 ps)   5.535 (29.9 ps)   29.920 (160.0 ps)
A setup fall        -0.077 (3.7 ps)  0.524 (19.9 ps)   6.000 (106.7 ps)
A setup rise        0.006 (2.8 ps)   -0.015 (15.0 ps)  0.000 (80.0 ps)
A_N hold fall       0.119 (1.8 ps)   -0.483 (9.5 ps)   -4.000 (bound)
A_N hold rise       0.997 (5.6 ps)   5.535 (29.9 ps)   29.920 (160.0 ps)
A_N setup fall      -0.077 (3.7 ps)  0.524 (19.9 ps)   6.000 (106.7 ps)
A_N setup rise      0.008 (2.8 ps)   0.000 (15.0 ps)   0.000 (80.0 ps)
==================  ===============  ================  =================

**ecrl_buf_1, ss_100C_1v60**, setup and hold:

==================  ===============  ===============  =================
input, limit, edge  0.7 ns           3.74 ns          20 ns
==================  ===============  ===============  =================
A hold fall         0.261 (1.8 ps)   0.010 (9.5 ps)   -3.848 (50.7 ps)
A hold rise         0.935 (5.6 ps)   5.236 (29.9 ps)  28.480 (160.0 ps)
A setup fall        -0.178 (3.7 ps)  0.065 (19.9 ps)  4.187 (106.7 ps)
A setup rise        0.064 (2.8 ps)   0.194 (15.0 ps)  0.880 (80.0 ps)
A_N hold fall       0.255 (1.8 ps)   0.000 (9.5 ps)   -3.848 (50.7 ps)
A_N hold rise       0.935 (5.6 ps)   5.236 (29.9 ps)  28.480 (160.0 ps)
A_N setup fall      -0.178 (3.7 ps)  0.065 (19.9 ps)  4.187 (106.7 ps)
A_N setup rise      0.067 (2.8 ps)   0.194 (15.0 ps)  0.880 (80.0 ps)
==================  ===============  ===============  =================

**ecrl_buf_1**, pins and leakage:

=========================  ============  ============
figure                     tt_025C_1v80  ss_100C_1v60
=========================  ============  ============
A capacitance (fF)         0.829         0.810
A_N capacitance (fF)       0.841         0.823
PC capacitance (fF)        4.985         4.953
leakage, A&!A_N&PC (pW)    29.26         200.27
leakage, !A&A_N&PC (pW)    29.26         200.27
leakage, !A&!A_N&!PC (pW)  9.83          12.84
=========================  ============  ============

**ecrl_buf_2, tt_025C_1v80**, X (X_N delays within 4.6%), delays and slews in ns:

============  =========  ==========  =========  ==========  =========  ==============
quarter (ns)  load (fF)  rise delay  rise slew  fall delay  fall slew  PC energy (fJ)
============  =========  ==========  =========  ==========  =========  ==============
0.7           1          0.203       0.146      0.018       0.217      13.41
0.7           4          0.250       0.140      0.038       0.233      20.53
0.7           10         0.309       0.153      0.076       0.274      36.20
3.74          1          0.468       1.060      0.019       1.129      12.41
3.74          4          0.623       0.991      0.040       1.147      16.98
3.74          10         0.793       0.914      0.081       1.189      21.46
20            1          0.757       5.965      0.019       6.008      12.49
20            4          1.280       5.933      0.040       6.027      19.30
20            10         1.837       5.858      0.083       6.074      16.36
============  =========  ==========  =========  ==========  =========  ==============

**ecrl_buf_2, ss_100C_1v60**, X (X_N delays within 3.7%), delays and slews in ns:

============  =========  ==========  =========  ==========  =========  ==============
quarter (ns)  load (fF)  rise delay  rise slew  fall delay  fall slew  PC energy (fJ)
============  =========  ==========  =========  ==========  =========  ==============
0.7           1          0.255       0.131      0.026       0.222      12.37
0.7           4          0.304       0.135      0.054       0.248      18.64
0.7           10         0.369       0.171      0.106       0.323      32.75
3.74          1          0.617       0.987      0.027       1.135      9.13
3.74          4          0.789       0.904      0.057       1.165      13.01
3.74          10         0.982       0.825      0.117       1.234      19.09
20            1          1.169       5.937      0.027       6.014      6.64
20            4          1.797       5.874      0.058       6.047      11.23
20            10         2.454       5.666      0.121       6.128      13.08
============  =========  ==========  =========  ==========  =========  ==============

**ecrl_buf_2, tt_025C_1v80**, setup and hold:

==================  ===============  ===============  =================
input, limit, edge  0.7 ns           3.74 ns          20 ns
==================  ===============  ===============  =================
A hold fall         0.156 (1.8 ps)   -0.341 (9.5 ps)  -4.000 (bound)
A hold rise         0.963 (5.6 ps)   5.356 (29.9 ps)  28.960 (160.0 ps)
A setup fall        -0.104 (3.7 ps)  0.464 (19.9 ps)  5.893 (106.7 ps)
A setup rise        0.064 (2.8 ps)   0.180 (15.0 ps)  0.640 (80.0 ps)
A_N hold fall       0.154 (1.8 ps)   -0.341 (9.5 ps)  -4.000 (bound)
A_N hold rise       0.963 (5.6 ps)   5.356 (29.9 ps)  28.960 (160.0 ps)
A_N setup fall      -0.104 (3.7 ps)  0.464 (19.9 ps)  5.893 (106.7 ps)
A_N setup rise      0.067 (2.8 ps)   0.194 (15.0 ps)  0.640 (80.0 ps)
==================  ===============  ===============  =================

**ecrl_buf_2, ss_100C_1v60**, setup and hold:

==================  ===============  ===============  =================
input, limit, edge  0.7 ns           3.74 ns          20 ns
==================  ===============  ===============  =================
A hold fall         0.284 (1.8 ps)   0.076 (9.5 ps)   -3.848 (50.7 ps)
A hold rise         0.902 (5.6 ps)   5.086 (29.9 ps)  27.520 (160.0 ps)
A setup fall        -0.193 (3.7 ps)  0.065 (19.9 ps)  4.400 (106.7 ps)
A setup rise        0.120 (2.8 ps)   0.344 (15.0 ps)  1.280 (80.0 ps)
A_N hold fall       0.282 (1.8 ps)   0.076 (9.5 ps)   -3.797 (50.7 ps)
A_N hold rise       0.902 (5.6 ps)   5.086 (29.9 ps)  27.520 (160.0 ps)
A_N setup fall      -0.193 (3.7 ps)  0.065 (19.9 ps)  4.400 (106.7 ps)
A_N setup rise      0.123 (2.8 ps)   0.344 (15.0 ps)  1.280 (80.0 ps)
==================  ===============  ===============  =================

**ecrl_buf_2**, pins and leakage:

=========================  ============  ============
figure                     tt_025C_1v80  ss_100C_1v60
=========================  ============  ============
A capacitance (fF)         0.925         0.904
A_N capacitance (fF)       0.927         0.906
PC capacitance (fF)        8.801         8.986
leakage, A&!A_N&PC (pW)    63.76         471.52
leakage, !A&A_N&PC (pW)    63.76         471.52
leakage, !A&!A_N&!PC (pW)  18.21         23.78
=========================  ============  ============

**ecrl_and2_1, tt_025C_1v80**, X (X_N delays within 12.1%), delays and slews in ns:

============  =========  ==========  =========  ==========  =========  ==============
quarter (ns)  load (fF)  rise delay  rise slew  fall delay  fall slew  PC energy (fJ)
============  =========  ==========  =========  ==========  =========  ==============
0.7           0.5        0.249       0.133      0.026       0.220      11.09
0.7           2          0.286       0.136      0.046       0.236      14.55
0.7           5          0.338       0.157      0.084       0.278      22.90
3.74          0.5        0.590       1.010      0.027       1.133      9.52
3.74          2          0.709       0.953      0.048       1.152      10.88
3.74          5          0.860       0.889      0.090       1.194      13.41
20            0.5        1.109       5.948      0.027       6.012      9.49
20            2          1.527       5.915      0.049       6.033      11.06
20            5          2.023       5.825      0.093       6.081      10.05
============  =========  ==========  =========  ==========  =========  ==============

**ecrl_and2_1, ss_100C_1v60**, X (X_N delays within 15.9%), delays and slews in ns:

============  =========  ==========  =========  ==========  =========  ==============
quarter (ns)  load (fF)  rise delay  rise slew  fall delay  fall slew  PC energy (fJ)
============  =========  ==========  =========  ==========  =========  ==============
0.7           0.5        0.322       0.123      0.037       0.228      11.19
0.7           2          0.355       0.135      0.064       0.255      13.86
0.7           5          0.419       0.183      0.119       0.342      21.11
3.74          0.5        0.779       0.915      0.039       1.143      7.85
3.74          2          0.903       0.856      0.069       1.173      8.95
3.74          5          1.072       0.797      0.130       1.241      12.18
20            0.5        1.643       5.904      0.040       6.023      5.94
20            2          2.123       5.813      0.072       6.057      7.15
20            5          2.700       5.572      0.136       6.140      8.15
============  =========  ==========  =========  ==========  =========  ==============

**ecrl_and2_1, tt_025C_1v80**, setup and hold:

==================  ===============  ================  =================
input, limit, edge  0.7 ns           3.74 ns           20 ns
==================  ===============  ================  =================
A hold fall         0.174 (1.8 ps)   -0.407 (9.5 ps)   -4.000 (bound)
A hold rise         0.543 (5.6 ps)   3.052 (29.9 ps)   16.320 (160.0 ps)
A setup fall        -0.107 (3.7 ps)  0.464 (19.9 ps)   5.787 (106.7 ps)
A setup rise        0.073 (2.8 ps)   0.060 (15.0 ps)   0.080 (80.0 ps)
A_N hold fall       0.124 (1.8 ps)   -0.464 (9.5 ps)   -4.000 (bound)
A_N hold rise       0.997 (5.6 ps)   5.535 (29.9 ps)   29.920 (160.0 ps)
A_N setup fall      -0.096 (3.7 ps)  0.484 (19.9 ps)   5.893 (106.7 ps)
A_N setup rise      0.008 (2.8 ps)   -0.015 (15.0 ps)  -0.080 (80.0 ps)
B hold fall         0.144 (1.8 ps)   -0.416 (9.5 ps)   -4.000 (bound)
B hold rise         0.515 (5.6 ps)   3.022 (29.9 ps)   16.320 (160.0 ps)
B setup fall        -0.066 (3.7 ps)  0.583 (19.9 ps)   6.213 (106.7 ps)
B setup rise        0.031 (2.8 ps)   0.030 (15.0 ps)   0.080 (80.0 ps)
B_N hold fall       0.106 (1.8 ps)   -0.663 (9.5 ps)   -4.000 (bound)
B_N hold rise       0.997 (5.6 ps)   5.535 (29.9 ps)   29.920 (160.0 ps)
B_N setup fall      -0.096 (3.7 ps)  0.484 (19.9 ps)   5.893 (106.7 ps)
B_N setup rise      0.000 (2.8 ps)   -0.090 (15.0 ps)  -0.560 (80.0 ps)
==================  ===============  ================  =================

**ecrl_and2_1, ss_100C_1v60**, setup and hold:

==================  ===============  ================  =================
input, limit, edge  0.7 ns           3.74 ns           20 ns
==================  ===============  ================  =================
A hold fall         0.328 (1.8 ps)   0.095 (9.5 ps)    -3.747 (50.7 ps)
A hold rise         0.420 (5.6 ps)   2.424 (29.9 ps)   12.960 (160.0 ps)
A setup fall        -0.208 (3.7 ps)  -0.015 (19.9 ps)  3.867 (106.7 ps)
A setup rise        0.134 (2.8 ps)   0.284 (15.0 ps)   0.960 (80.0 ps)
A_N hold fall       0.254 (1.8 ps)   0.029 (9.5 ps)    -3.797 (50.7 ps)
A_N hold rise       0.930 (5.6 ps)   5.236 (29.9 ps)   28.320 (160.0 ps)
A_N setup fall      -0.197 (3.7 ps)  0.005 (19.9 ps)   4.080 (106.7 ps)
A_N setup rise      0.067 (2.8 ps)   0.180 (15.0 ps)   0.800 (80.0 ps)
B hold fall         0.293 (1.8 ps)   0.095 (9.5 ps)    -3.696 (50.7 ps)
B hold rise         0.392 (5.6 ps)   2.394 (29.9 ps)   12.960 (160.0 ps)
B setup fall        -0.163 (3.7 ps)  0.125 (19.9 ps)   4.507 (106.7 ps)
B setup rise        0.126 (2.8 ps)   0.254 (15.0 ps)   1.040 (80.0 ps)
B_N hold fall       0.243 (1.8 ps)   -0.151 (9.5 ps)   -4.000 (bound)
B_N hold rise       0.930 (5.6 ps)   5.236 (29.9 ps)   28.320 (160.0 ps)
B_N setup fall      -0.197 (3.7 ps)  0.005 (19.9 ps)   4.080 (106.7 ps)
B_N setup rise      0.064 (2.8 ps)   0.120 (15.0 ps)   0.400 (80.0 ps)
==================  ===============  ================  =================

**ecrl_and2_1**, pins and leakage:

=================================  ============  ============
figure                             tt_025C_1v80  ss_100C_1v60
=================================  ============  ============
A capacitance (fF)                 0.793         0.785
A_N capacitance (fF)               0.847         0.828
B capacitance (fF)                 0.858         0.835
B_N capacitance (fF)               0.946         0.929
PC capacitance (fF)                6.041         5.926
leakage, A&!A_N&B&!B_N&PC (pW)     32.55         202.71
leakage, A&!A_N&!B&B_N&PC (pW)     34.17         205.44
leakage, !A&A_N&B&!B_N&PC (pW)     29.26         200.27
leakage, !A&A_N&!B&B_N&PC (pW)     29.24         200.26
leakage, !A&!A_N&!B&!B_N&!PC (pW)  10.64         12.97
=================================  ============  ============

**ecrl_ao21_1, tt_025C_1v80**, X (X_N delays within 13.0%), delays and slews in ns:

============  =========  ==========  =========  ==========  =========  ==============
quarter (ns)  load (fF)  rise delay  rise slew  fall delay  fall slew  PC energy (fJ)
============  =========  ==========  =========  ==========  =========  ==============
0.7           0.5        0.251       0.157      0.028       0.223      11.30
0.7           2          0.286       0.155      0.048       0.240      15.21
0.7           5          0.339       0.168      0.085       0.284      23.31
3.74          0.5        0.635       1.019      0.028       1.136      9.73
3.74          2          0.729       0.970      0.050       1.155      11.74
3.74          5          0.875       0.906      0.092       1.197      13.79
20            0.5        1.382       5.948      0.029       6.015      11.24
20            2          1.679       5.914      0.051       6.036      12.28
20            5          2.131       5.825      0.094       6.084      10.70
============  =========  ==========  =========  ==========  =========  ==============

**ecrl_ao21_1, ss_100C_1v60**, X (X_N delays within 10.5%), delays and slews in ns:

============  =========  ==========  =========  ==========  =========  ==============
quarter (ns)  load (fF)  rise delay  rise slew  fall delay  fall slew  PC energy (fJ)
============  =========  ==========  =========  ==========  =========  ==============
0.7           0.5        0.323       0.151      0.039       0.232      11.30
0.7           2          0.356       0.155      0.067       0.262      14.50
0.7           5          0.414       0.194      0.120       0.348      21.32
3.74          0.5        0.808       0.957      0.041       1.147      7.94
3.74          2          0.915       0.898      0.072       1.179      9.56
3.74          5          1.080       0.830      0.132       1.248      12.49
20            0.5        1.941       5.903      0.042       6.027      6.08
20            2          2.296       5.813      0.074       6.063      7.79
20            5          2.820       5.573      0.138       6.146      8.62
============  =========  ==========  =========  ==========  =========  ==============

**ecrl_ao21_1, tt_025C_1v80**, setup and hold:

==================  ===============  ================  =================
input, limit, edge  0.7 ns           3.74 ns           20 ns
==================  ===============  ================  =================
A1 hold fall        0.183 (1.8 ps)   -0.378 (9.5 ps)   -4.000 (bound)
A1 hold rise        0.538 (5.6 ps)   3.052 (29.9 ps)   16.320 (160.0 ps)
A1 setup fall       -0.126 (3.7 ps)  0.424 (19.9 ps)   5.680 (106.7 ps)
A1 setup rise       0.053 (2.8 ps)   0.045 (15.0 ps)   -0.080 (80.0 ps)
A1_N hold fall      0.179 (1.8 ps)   -0.378 (9.5 ps)   -4.000 (bound)
A1_N hold rise      0.543 (5.6 ps)   3.052 (29.9 ps)   16.320 (160.0 ps)
A1_N setup fall     -0.122 (3.7 ps)  0.404 (19.9 ps)   5.360 (106.7 ps)
A1_N setup rise     0.050 (2.8 ps)   0.090 (15.0 ps)   0.160 (80.0 ps)
A2 hold fall        0.154 (1.8 ps)   -0.378 (9.5 ps)   -4.000 (bound)
A2 hold rise        0.515 (5.6 ps)   3.022 (29.9 ps)   16.320 (160.0 ps)
A2 setup fall       -0.089 (3.7 ps)  0.544 (19.9 ps)   6.213 (106.7 ps)
A2 setup rise       0.045 (2.8 ps)   0.030 (15.0 ps)   -0.160 (80.0 ps)
A2_N hold fall      0.154 (1.8 ps)   -0.625 (9.5 ps)   -4.000 (bound)
A2_N hold rise      0.543 (5.6 ps)   3.052 (29.9 ps)   16.320 (160.0 ps)
A2_N setup fall     -0.119 (3.7 ps)  0.404 (19.9 ps)   5.360 (106.7 ps)
A2_N setup rise     0.034 (2.8 ps)   -0.015 (15.0 ps)  -0.480 (80.0 ps)
B1 hold fall        0.135 (1.8 ps)   -0.606 (9.5 ps)   -4.000 (bound)
B1 hold rise        0.997 (5.6 ps)   5.535 (29.9 ps)   29.920 (160.0 ps)
B1 setup fall       -0.070 (3.7 ps)  0.563 (19.9 ps)   6.107 (106.7 ps)
B1 setup rise       -0.017 (2.8 ps)  -0.105 (15.0 ps)  -0.640 (80.0 ps)
B1_N hold fall      0.137 (1.8 ps)   -0.416 (9.5 ps)   -4.000 (bound)
B1_N hold rise      0.543 (5.6 ps)   3.201 (29.9 ps)   17.280 (160.0 ps)
B1_N setup fall     -0.077 (3.7 ps)  0.603 (19.9 ps)   6.320 (106.7 ps)
B1_N setup rise     0.034 (2.8 ps)   0.045 (15.0 ps)   0.080 (80.0 ps)
==================  ===============  ================  =================

**ecrl_ao21_1, ss_100C_1v60**, setup and hold:

==================  ===============  ================  =================
input, limit, edge  0.7 ns           3.74 ns           20 ns
==================  ===============  ================  =================
A1 hold fall        0.326 (1.8 ps)   0.133 (9.5 ps)    -3.645 (50.7 ps)
A1 hold rise        0.426 (5.6 ps)   2.424 (29.9 ps)   12.960 (160.0 ps)
A1 setup fall       -0.242 (3.7 ps)  -0.075 (19.9 ps)  3.867 (106.7 ps)
A1 setup rise       0.151 (2.8 ps)   0.299 (15.0 ps)   0.800 (80.0 ps)
A1_N hold fall      0.321 (1.8 ps)   0.133 (9.5 ps)    -3.645 (50.7 ps)
A1_N hold rise      0.431 (5.6 ps)   2.424 (29.9 ps)   12.960 (160.0 ps)
A1_N setup fall     -0.223 (3.7 ps)  -0.075 (19.9 ps)  3.547 (106.7 ps)
A1_N setup rise     0.132 (2.8 ps)   0.314 (15.0 ps)   1.040 (80.0 ps)
A2 hold fall        0.298 (1.8 ps)   0.143 (9.5 ps)    -3.595 (50.7 ps)
A2 hold rise        0.392 (5.6 ps)   2.394 (29.9 ps)   12.960 (160.0 ps)
A2 setup fall       -0.201 (3.7 ps)  0.065 (19.9 ps)   4.400 (106.7 ps)
A2 setup rise       0.154 (2.8 ps)   0.284 (15.0 ps)   0.800 (80.0 ps)
A2_N hold fall      0.300 (1.8 ps)   -0.085 (9.5 ps)   -4.000 (bound)
A2_N hold rise      0.426 (5.6 ps)   2.424 (29.9 ps)   12.960 (160.0 ps)
A2_N setup fall     -0.219 (3.7 ps)  -0.075 (19.9 ps)  3.547 (106.7 ps)
A2_N setup rise     0.118 (2.8 ps)   0.209 (15.0 ps)   0.560 (80.0 ps)
B1 hold fall        0.268 (1.8 ps)   -0.066 (9.5 ps)   -4.000 (bound)
B1 hold rise        0.930 (5.6 ps)   5.236 (29.9 ps)   28.480 (160.0 ps)
B1 setup fall       -0.171 (3.7 ps)  0.105 (19.9 ps)   4.400 (106.7 ps)
B1 setup rise       0.028 (2.8 ps)   0.105 (15.0 ps)   0.320 (80.0 ps)
B1_N hold fall      0.284 (1.8 ps)   0.086 (9.5 ps)    -3.696 (50.7 ps)
B1_N hold rise      0.414 (5.6 ps)   2.573 (29.9 ps)   14.080 (160.0 ps)
B1_N setup fall     -0.193 (3.7 ps)  0.125 (19.9 ps)   4.507 (106.7 ps)
B1_N setup rise     0.129 (2.8 ps)   0.269 (15.0 ps)   1.040 (80.0 ps)
==================  ===============  ================  =================

**ecrl_ao21_1**, pins and leakage:

===============================================  ============  ============
figure                                           tt_025C_1v80  ss_100C_1v60
===============================================  ============  ============
A1 capacitance (fF)                              0.901         0.878
A1_N capacitance (fF)                            0.914         0.885
A2 capacitance (fF)                              0.829         0.800
A2_N capacitance (fF)                            0.947         0.921
B1 capacitance (fF)                              0.897         0.880
B1_N capacitance (fF)                            0.841         0.809
PC capacitance (fF)                              6.117         5.933
leakage, A1&!A1_N&A2&!A2_N&B1&!B1_N&PC (pW)      32.51         202.67
leakage, A1&!A1_N&A2&!A2_N&!B1&B1_N&PC (pW)      32.55         202.71
leakage, A1&!A1_N&!A2&A2_N&B1&!B1_N&PC (pW)      39.81         211.21
leakage, A1&!A1_N&!A2&A2_N&!B1&B1_N&PC (pW)      37.46         207.85
leakage, !A1&A1_N&A2&!A2_N&B1&!B1_N&PC (pW)      39.81         211.21
leakage, !A1&A1_N&A2&!A2_N&!B1&B1_N&PC (pW)      32.55         202.73
leakage, !A1&A1_N&!A2&A2_N&B1&!B1_N&PC (pW)      39.92         211.31
leakage, !A1&A1_N&!A2&A2_N&!B1&B1_N&PC (pW)      32.53         202.69
leakage, !A1&!A1_N&!A2&!A2_N&!B1&!B1_N&!PC (pW)  10.83         13.06
===============================================  ============  ============

The PC capacitance is the charge PC gives over its rise on toggling data, over vdd, less
the load, so it includes the crowbar current of each evaluation. A PC driver supplies more:
the charge below is what PC gives over its rise and the hold quarter on toggling data, with
the load, in fC.

**ecrl_buf_1**, PC charge:

============  =========  ============  ============
quarter (ns)  load (fF)  tt_025C_1v80  ss_100C_1v60
============  =========  ============  ============
0.7           0.5        10.10         9.20
0.7           2          12.54         11.37
0.7           5          18.31         16.76
3.74          0.5        12.05         9.98
3.74          2          13.83         11.63
3.74          5          17.50         15.68
20            0.5        14.59         9.97
20            2          17.56         12.60
20            5          17.83         15.47
============  =========  ============  ============

**ecrl_buf_2**, PC charge:

============  =========  ============  ============
quarter (ns)  load (fF)  tt_025C_1v80  ss_100C_1v60
============  =========  ============  ============
0.7           1          17.94         16.45
0.7           4          23.89         21.50
0.7           10         35.17         32.08
3.74          1          20.63         16.73
3.74          4          26.89         22.10
3.74          10         33.46         29.90
20            1          23.34         15.60
20            4          34.22         23.92
20            10         33.90         29.39
============  =========  ============  ============

**ecrl_and2_1**, PC charge:

============  =========  ============  ============
quarter (ns)  load (fF)  tt_025C_1v80  ss_100C_1v60
============  =========  ============  ============
0.7           0.5        12.14         11.74
0.7           2          14.64         13.70
0.7           5          20.33         18.89
3.74          0.5        13.81         11.92
3.74          2          15.71         13.40
3.74          5          19.02         17.16
20            0.5        15.92         11.56
20            2          18.79         13.97
20            5          19.19         16.62
============  =========  ============  ============

**ecrl_ao21_1**, PC charge:

============  =========  ============  ============
quarter (ns)  load (fF)  tt_025C_1v80  ss_100C_1v60
============  =========  ============  ============
0.7           0.5        12.28         11.80
0.7           2          15.10         14.15
0.7           5          20.59         19.01
3.74          0.5        14.04         12.01
3.74          2          16.51         13.96
3.74          5          19.57         17.61
20            0.5        18.45         11.87
20            2          20.29         14.95
20            5          20.08         17.31
============  =========  ============  ============

Four-phase operation
--------------------

Each extracted cell and its Verilog model run the same data through all four quarters, with
every valid input vector and null inputs in the hold quarter, at the longest and the shortest
quarter of the working range (run fourphase). The end of the evaluate quarter is printed but
not judged, since the specification asks for a valid level by the middle of the hold quarter.

===========  ============  ============  ============  ===================
cell         corner        quarter (ns)  point         readings that agree
===========  ============  ============  ============  ===================
ecrl_buf_1   tt_025C_1v80  20            evaluate end  22 of 22
ecrl_buf_1   tt_025C_1v80  20            hold end      22 of 22
ecrl_buf_1   tt_025C_1v80  20            hold mid      22 of 22
ecrl_buf_1   tt_025C_1v80  20            wait mid      22 of 22
ecrl_buf_1   tt_025C_1v80  0.7           evaluate end  11 of 22
ecrl_buf_1   tt_025C_1v80  0.7           hold end      22 of 22
ecrl_buf_1   tt_025C_1v80  0.7           hold mid      22 of 22
ecrl_buf_1   tt_025C_1v80  0.7           wait mid      22 of 22
ecrl_buf_1   ss_100C_1v60  20            evaluate end  22 of 22
ecrl_buf_1   ss_100C_1v60  20            hold end      22 of 22
ecrl_buf_1   ss_100C_1v60  20            hold mid      22 of 22
ecrl_buf_1   ss_100C_1v60  20            wait mid      22 of 22
ecrl_buf_1   ss_100C_1v60  0.7           evaluate end  11 of 22
ecrl_buf_1   ss_100C_1v60  0.7           hold end      22 of 22
ecrl_buf_1   ss_100C_1v60  0.7           hold mid      22 of 22
ecrl_buf_1   ss_100C_1v60  0.7           wait mid      22 of 22
ecrl_buf_2   tt_025C_1v80  20            evaluate end  22 of 22
ecrl_buf_2   tt_025C_1v80  20            hold end      22 of 22
ecrl_buf_2   tt_025C_1v80  20            hold mid      22 of 22
ecrl_buf_2   tt_025C_1v80  20            wait mid      22 of 22
ecrl_buf_2   tt_025C_1v80  0.7           evaluate end  11 of 22
ecrl_buf_2   tt_025C_1v80  0.7           hold end      22 of 22
ecrl_buf_2   tt_025C_1v80  0.7           hold mid      22 of 22
ecrl_buf_2   tt_025C_1v80  0.7           wait mid      22 of 22
ecrl_buf_2   ss_100C_1v60  20            evaluate end  22 of 22
ecrl_buf_2   ss_100C_1v60  20            hold end      22 of 22
ecrl_buf_2   ss_100C_1v60  20            hold mid      22 of 22
ecrl_buf_2   ss_100C_1v60  20            wait mid      22 of 22
ecrl_buf_2   ss_100C_1v60  0.7           evaluate end  11 of 22
ecrl_buf_2   ss_100C_1v60  0.7           hold end      22 of 22
ecrl_buf_2   ss_100C_1v60  0.7           hold mid      22 of 22
ecrl_buf_2   ss_100C_1v60  0.7           wait mid      22 of 22
ecrl_and2_1  tt_025C_1v80  20            evaluate end  22 of 22
ecrl_and2_1  tt_025C_1v80  20            hold end      22 of 22
ecrl_and2_1  tt_025C_1v80  20            hold mid      22 of 22
ecrl_and2_1  tt_025C_1v80  20            wait mid      22 of 22
ecrl_and2_1  tt_025C_1v80  0.7           evaluate end  11 of 22
ecrl_and2_1  tt_025C_1v80  0.7           hold end      22 of 22
ecrl_and2_1  tt_025C_1v80  0.7           hold mid      22 of 22
ecrl_and2_1  tt_025C_1v80  0.7           wait mid      22 of 22
ecrl_and2_1  ss_100C_1v60  20            evaluate end  22 of 22
ecrl_and2_1  ss_100C_1v60  20            hold end      22 of 22
ecrl_and2_1  ss_100C_1v60  20            hold mid      22 of 22
ecrl_and2_1  ss_100C_1v60  20            wait mid      22 of 22
ecrl_and2_1  ss_100C_1v60  0.7           evaluate end  11 of 22
ecrl_and2_1  ss_100C_1v60  0.7           hold end      22 of 22
ecrl_and2_1  ss_100C_1v60  0.7           hold mid      22 of 22
ecrl_and2_1  ss_100C_1v60  0.7           wait mid      22 of 22
ecrl_ao21_1  tt_025C_1v80  20            evaluate end  22 of 22
ecrl_ao21_1  tt_025C_1v80  20            hold end      22 of 22
ecrl_ao21_1  tt_025C_1v80  20            hold mid      22 of 22
ecrl_ao21_1  tt_025C_1v80  20            wait mid      22 of 22
ecrl_ao21_1  tt_025C_1v80  0.7           evaluate end  11 of 22
ecrl_ao21_1  tt_025C_1v80  0.7           hold end      22 of 22
ecrl_ao21_1  tt_025C_1v80  0.7           hold mid      22 of 22
ecrl_ao21_1  tt_025C_1v80  0.7           wait mid      22 of 22
ecrl_ao21_1  ss_100C_1v60  20            evaluate end  22 of 22
ecrl_ao21_1  ss_100C_1v60  20            hold end      22 of 22
ecrl_ao21_1  ss_100C_1v60  20            hold mid      22 of 22
ecrl_ao21_1  ss_100C_1v60  20            wait mid      22 of 22
ecrl_ao21_1  ss_100C_1v60  0.7           evaluate end  11 of 22
ecrl_ao21_1  ss_100C_1v60  0.7           hold end      22 of 22
ecrl_ao21_1  ss_100C_1v60  0.7           hold mid      22 of 22
ecrl_ao21_1  ss_100C_1v60  0.7           wait mid      22 of 22
===========  ============  ============  ============  ===================

ecrl_tap
--------

The tap's bench (run tap) gives the leakage between the rails as extracted, which has no
junction, and the reverse current of the drawn n-well junction with the kit's diode model.
The tie resistances come from the layout's contacts and li1 and the kit's high resistance
figures, because the extracted tap has no well or substrate node.

=========================  ============  ============
figure                     tt_025C_1v80  ss_100C_1v60
=========================  ============  ============
leakage as extracted (nA)  0             0
n-well junction (nA)       1.51e-08      0.000406
n-well tie (ohm)           341.5         341.5
substrate tie (ohm)        901.5         901.5
=========================  ============  ============
