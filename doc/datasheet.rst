.. written by ecrl/datasheet.py (make datasheet) from the runs named in it

Datasheet of ecrl_buf_1, ecrl_buf_2 and ecrl_tap
================================================

The logic cells are ecrl_buf_1 and ecrl_buf_2. Each is a dual-rail gate built from a pair of
cross-coupled pfet_01v8 devices fed from PC and an nfet pull-down network on each output rail.
ecrl_tap ties the n-well to VPWR and the substrate to VGND and has no logic. Every figure below
comes from the extracted netlists (signoff extract) of commit 75148cf, with the combined
sky130A models, in the run named beside it.

Cells
-----

==========  =========  =====  =========  ===========  ===================  =====  ==========
cell        function   drive  load (fF)  latch pfets  pull-downs (X_N, X)  sites  area (um2)
==========  =========  =====  =========  ===========  ===================  =====  ==========
ecrl_buf_1  X = A      1      5          0.42 um      0.42 um, 0.42 um     5      7.9920
ecrl_buf_2  X = A      2      10         2 x 0.43 um  0.51 um, 0.51 um     7      11.1888
ecrl_tap    well ties  -      -          -            -                    1      1.5984
==========  =========  =====  =========  ===========  ===================  =====  ==========

A site is 0.48 um by 3.33 um (rules/ecrl_sky130.toml), and the area is the sites times the
site, as the Liberty files and the LEF abstracts state it. The widths are those of cells/sizes.toml,
each device as equal fingers with L = 0.15 um. The load is max_capacitance, the load for which
the working range holds.

Runs
----

================  ====================================  ==========================================================
run               command                               what it measures
================  ====================================  ==========================================================
range             python3 -m ecrl.working_range         residual and swing against the PC quarter
characterisation  python3 -m ecrl.characterise          Liberty tables, one session per cell and corner
dc                python3 -m ecrl.dc run                benches/dc.sp, the DC study
energy            benches/energy.sp and ecrl/energy.py  energy per cycle, every logic cell in one run
tap               benches/tap.sp and ecrl/tap.py        leakage and ties of ecrl_tap
fourphase         python3 -m ecrl.fourphase             transistors against the Verilog model, per cell and corner
================  ====================================  ==========================================================

All were run by `make datasheet` on commit 75148cf.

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
toggling and repeating data, with 5 fF times the drive on each rail. The study runs ecrl_buf_1 and ecrl_buf_2
at both corners and takes the worst cell at each quarter (run range). The stated low level is
0.9 V at both corners, and the swing must reach 1.62 V at tt and 1.44 V at ss.

**The working range is 0.5 ns to 20 ns quarters.**

============  ===============  ============  ===============  ============  =====
quarter (ns)  tt residual (V)  tt swing (V)  ss residual (V)  ss swing (V)  range
============  ===============  ============  ===============  ============  =====
0.2           1.119            1.182         1.099            0.755         out
0.3           1.003            1.549         1.020            1.087         out
0.5           0.888            1.772         0.885            1.465         in
0.7           0.836            1.797         0.819            1.573         in
1             0.793            1.800         0.768            1.597         in
1.5           0.755            1.800         0.723            1.600         in
2             0.732            1.800         0.696            1.600         in
3             0.703            1.800         0.663            1.600         in
5             0.671            1.800         0.626            1.600         in
7             0.652            1.800         0.603            1.600         in
10            0.632            1.800         0.581            1.600         in
14            0.615            1.800         0.560            1.600         in
20            0.596            1.800         0.538            1.600         in
============  ===============  ============  ===============  ============  =====

Each cell at the ends of the range and at the studied quarters just outside them:

==========  ============  ===============  ============  ===============  ============  =====
cell        quarter (ns)  tt residual (V)  tt swing (V)  ss residual (V)  ss swing (V)  range
==========  ============  ===============  ============  ===============  ============  =====
ecrl_buf_1  0.3           1.003            1.549         1.018            1.087         out
ecrl_buf_1  0.5           0.888            1.772         0.885            1.465         in
ecrl_buf_1  20            0.596            1.800         0.538            1.600         in
ecrl_buf_2  0.3           0.990            1.586         1.020            1.134         out
ecrl_buf_2  0.5           0.873            1.780         0.872            1.493         in
ecrl_buf_2  20            0.587            1.800         0.528            1.600         in
==========  ============  ===============  ============  ===============  ============  =====

At 0.3 ns, next to the shortest end, ecrl_buf_1 at tt_025C_1v80, ecrl_buf_1 at ss_100C_1v60, ecrl_buf_2 at tt_025C_1v80 and ecrl_buf_2 at ss_100C_1v60 fail.
The longest end is the longest quarter studied.
The worst figures at each end of the range come from these cells:

============  ============  ============  ==========  =========  =====================
quarter (ns)  corner        residual (V)  set by      swing (V)  set by
============  ============  ============  ==========  =========  =====================
0.5           tt_025C_1v80  0.888         ecrl_buf_1  1.772      ecrl_buf_1
0.5           ss_100C_1v60  0.885         ecrl_buf_1  1.465      ecrl_buf_1
20            tt_025C_1v80  0.596         ecrl_buf_1  1.800      ecrl_buf_1
20            ss_100C_1v60  0.538         ecrl_buf_1  1.600      ecrl_buf_1 ecrl_buf_2
============  ============  ============  ==========  =========  =====================

DC study
--------

PC is held at vdd and vd = v(A) - v(A_N) is swept both ways at a common mode of vdd/2
(run dc). The gain is a lower bound, since the curve jumps within one sweep step.

**ecrl_buf_1**:

==================================  ============  ============
figure                              tt_025C_1v80  ss_100C_1v60
==================================  ============  ============
flip point, larger (V)              0.4328        0.4549
flip point, sweeping up (V)         0.4328        0.4549
flip point, sweeping down (V)       -0.4328       -0.4549
offset (V)                          -0.0000       0.0000
hysteresis (V)                      0.8656        0.9097
slope 1, upper side (V)             0.2818        0.3936
slope 1, lower side (V)             -0.2818       -0.3936
peak gain, at least                 1483          1403
sweep step (mV)                     2             2
rest current, worst vector (nA)     0.0133        0.1220
crowbar current, worse branch (uA)  17.42         4.16
==================================  ============  ============

**ecrl_buf_2**:

==================================  ============  ============
figure                              tt_025C_1v80  ss_100C_1v60
==================================  ============  ============
flip point, larger (V)              0.5988        0.5509
flip point, sweeping up (V)         0.5988        0.5509
flip point, sweeping down (V)       -0.5988       -0.5509
offset (V)                          0.0000        0.0000
hysteresis (V)                      1.1977        1.1018
slope 1, upper side (V)             0.5561        0.5114
slope 1, lower side (V)             -0.5561       -0.5114
peak gain, at least                 1560          1431
sweep step (mV)                     2             2
rest current, worst vector (nA)     0.0295        0.2898
crowbar current, worse branch (uA)  21.69         6.07
==================================  ============  ============

Energy
------

Energy drawn from PC per cycle with the data toggling every cycle, 5 ns quarters and 5 fF
times the drive on each rail (run energy). The bench takes the larger of two cycles and checks it against
ngspice's own integral over ten cycles. The deck integrates the power of ecrl_buf_1's inputs only, so
the balance against the sum of the devices' dissipation is shown for ecrl_buf_1 alone.

**ecrl_buf_1**:

======================================  ============  ============
figure                                  tt_025C_1v80  ss_100C_1v60
======================================  ============  ============
energy per cycle (fJ)                   10.95         9.68
first and second cycle (fJ)             10.95, 10.84  9.68, 9.54
ten-cycle integral over ten (fJ)        10.89         9.61
devices' dissipation, first cycle (fJ)  11.04         9.76
residual after recovery (V)             0.669         0.625
======================================  ============  ============

**ecrl_buf_2**:

================================  ============  ============
figure                            tt_025C_1v80  ss_100C_1v60
================================  ============  ============
energy per cycle (fJ)             19.91         17.42
first and second cycle (fJ)       19.91, 19.89  17.42, 17.34
ten-cycle integral over ten (fJ)  19.90         17.38
residual after recovery (V)       0.661         0.615
================================  ============  ============

Timing
------

The library files lib/ecrl__CORNER.lib hold these tables (run characterisation). PC and every
input edge were straight ramps one quarter long, and the PC transition is 0.3 times the quarter.
Delays are taken at 50% of vdd on rising edges and 75% on falling ones, and slews between 60% and 90%, because a recovering
rail stops at its residual. Every edge follows three cycles of data, and the worse of toggled
and repeated data is taken. Each table gives X, and the heading gives the largest difference
of the X_N delays from X's.

**ecrl_buf_1, tt_025C_1v80**, X (X_N delays within 22.6%), delays and slews in ns:

============  =========  ==========  =========  ==========  =========  ==============
quarter (ns)  load (fF)  rise delay  rise slew  fall delay  fall slew  PC energy (fJ)
============  =========  ==========  =========  ==========  =========  ==============
0.5           0.5        0.178       0.095      0.023       0.159      8.45
0.5           2          0.211       0.100      0.043       0.176      12.31
0.5           5          0.257       0.129      0.079       0.224      21.55
3.16          0.5        0.501       0.845      0.024       0.958      7.47
3.16          2          0.604       0.786      0.045       0.977      8.89
3.16          5          0.747       0.736      0.087       1.019      12.10
20            0.5        0.984       6.001      0.024       6.011      7.76
20            2          1.515       5.934      0.046       6.031      9.47
20            5          2.085       5.801      0.089       6.079      8.57
============  =========  ==========  =========  ==========  =========  ==============

**ecrl_buf_1, ss_100C_1v60**, X (X_N delays within 5.8%), delays and slews in ns:

============  =========  ==========  =========  ==========  =========  ==============
quarter (ns)  load (fF)  rise delay  rise slew  fall delay  fall slew  PC energy (fJ)
============  =========  ==========  =========  ==========  =========  ==============
0.5           0.5        0.220       0.091      0.032       0.166      7.96
0.5           2          0.254       0.107      0.059       0.195      11.22
0.5           5          0.312       0.161      0.111       0.289      18.64
3.16          0.5        0.639       0.763      0.034       0.966      5.93
3.16          2          0.754       0.713      0.065       0.997      7.27
3.16          5          0.916       0.665      0.125       1.067      10.91
20            0.5        1.545       5.933      0.035       6.020      4.41
20            2          2.145       5.789      0.066       6.055      5.93
20            5          2.645       5.543      0.131       6.138      7.15
============  =========  ==========  =========  ==========  =========  ==============

Setup and hold of each input against the 50% point of the PC rise, in ns. A negative setup
lets the input arrive after that point. The step is the search's last bracket, and where every
staggered copy of a search passed, the far end of the search bounds the limit from above and
the table says bound.

**ecrl_buf_1, tt_025C_1v80**, setup and hold:

==================  ===============  ================  =================
input, limit, edge  0.5 ns           3.16 ns           20 ns
==================  ===============  ================  =================
A hold fall         0.136 (1.9 ps)   -0.362 (11.7 ps)  -4.000 (bound)
A hold rise         0.703 (5.9 ps)   4.666 (37.0 ps)   30.000 (234.0 ps)
A setup fall        -0.082 (3.9 ps)  0.395 (24.7 ps)   5.781 (156.0 ps)
A setup rise        0.014 (2.9 ps)   -0.006 (18.5 ps)  -0.156 (117.0 ps)
A_N hold fall       0.132 (1.8 ps)   -0.362 (11.7 ps)  -4.000 (bound)
A_N hold rise       0.703 (5.9 ps)   4.666 (37.0 ps)   30.000 (234.0 ps)
A_N setup fall      -0.082 (3.9 ps)  0.395 (24.7 ps)   5.781 (156.0 ps)
A_N setup rise      0.014 (2.9 ps)   -0.006 (18.5 ps)  -0.039 (117.0 ps)
==================  ===============  ================  =================

**ecrl_buf_1, ss_100C_1v60**, setup and hold:

==================  ===============  ===============  =================
input, limit, edge  0.5 ns           3.16 ns          20 ns
==================  ===============  ===============  =================
A hold fall         0.227 (1.9 ps)   0.060 (11.8 ps)  -4.000 (bound)
A hold rise         0.656 (5.9 ps)   4.444 (37.0 ps)  28.359 (234.0 ps)
A setup fall        -0.148 (3.9 ps)  0.000 (24.7 ps)  4.531 (156.0 ps)
A setup rise        0.063 (2.9 ps)   0.161 (18.5 ps)  0.898 (117.0 ps)
A_N hold fall       0.223 (1.9 ps)   0.060 (11.8 ps)  -4.000 (bound)
A_N hold rise       0.656 (5.9 ps)   4.407 (37.0 ps)  28.359 (234.0 ps)
A_N setup fall      -0.148 (3.9 ps)  0.000 (24.7 ps)  4.531 (156.0 ps)
A_N setup rise      0.066 (2.9 ps)   0.161 (18.5 ps)  0.898 (117.0 ps)
==================  ===============  ===============  =================

**ecrl_buf_1**, pins and leakage:

=========================  ============  ============
figure                     tt_025C_1v80  ss_100C_1v60
=========================  ============  ============
A capacitance (fF)         0.925         0.907
A_N capacitance (fF)       0.927         0.909
PC capacitance (fF)        4.630         4.398
leakage, A&!A_N&PC (pW)    29.26         200.27
leakage, !A&A_N&PC (pW)    29.26         200.27
leakage, !A&!A_N&!PC (pW)  9.83          12.84
=========================  ============  ============

**ecrl_buf_2, tt_025C_1v80**, X (X_N delays within 35.8%), delays and slews in ns:

============  =========  ==========  =========  ==========  =========  ==============
quarter (ns)  load (fF)  rise delay  rise slew  fall delay  fall slew  PC energy (fJ)
============  =========  ==========  =========  ==========  =========  ==============
0.5           1          0.166       0.098      0.018       0.156      13.53
0.5           4          0.206       0.099      0.037       0.172      22.10
0.5           10         0.254       0.123      0.074       0.217      39.90
3.16          1          0.432       0.872      0.018       0.955      11.65
3.16          4          0.573       0.803      0.039       0.972      16.45
3.16          10         0.722       0.748      0.080       1.014      22.07
20            1          0.732       5.964      0.018       6.007      11.54
20            4          1.366       5.961      0.039       6.026      17.92
20            10         1.909       5.843      0.082       6.074      15.59
============  =========  ==========  =========  ==========  =========  ==============

**ecrl_buf_2, ss_100C_1v60**, X (X_N delays within 11.6%), delays and slews in ns:

============  =========  ==========  =========  ==========  =========  ==============
quarter (ns)  load (fF)  rise delay  rise slew  fall delay  fall slew  PC energy (fJ)
============  =========  ==========  =========  ==========  =========  ==============
0.5           1          0.209       0.091      0.025       0.161      12.97
0.5           4          0.249       0.102      0.052       0.188      20.00
0.5           10         0.305       0.151      0.104       0.279      33.98
3.16          1          0.565       0.797      0.026       0.960      8.92
3.16          4          0.717       0.736      0.056       0.990      12.97
3.16          10         0.885       0.677      0.115       1.058      19.69
20            1          1.178       6.042      0.026       6.013      6.06
20            4          1.855       5.862      0.057       6.046      10.61
20            10         2.531       5.600      0.120       6.126      12.74
============  =========  ==========  =========  ==========  =========  ==============

**ecrl_buf_2, tt_025C_1v80**, setup and hold:

==================  ===============  ================  =================
input, limit, edge  0.5 ns           3.16 ns           20 ns
==================  ===============  ================  =================
A hold fall         0.163 (1.9 ps)   -0.233 (11.7 ps)  -4.000 (bound)
A hold rise         0.680 (5.9 ps)   4.518 (37.0 ps)   29.063 (235.0 ps)
A setup fall        -0.102 (3.9 ps)  0.346 (24.7 ps)   5.469 (156.7 ps)
A setup rise        0.061 (2.9 ps)   0.179 (18.5 ps)   0.430 (117.5 ps)
A_N hold fall       0.162 (1.8 ps)   -0.233 (11.7 ps)  -4.000 (bound)
A_N hold rise       0.680 (5.9 ps)   4.518 (37.0 ps)   29.063 (235.0 ps)
A_N setup fall      -0.102 (3.9 ps)  0.346 (24.7 ps)   5.781 (156.0 ps)
A_N setup rise      0.061 (2.9 ps)   0.179 (18.5 ps)   0.312 (117.5 ps)
==================  ===============  ================  =================

**ecrl_buf_2, ss_100C_1v60**, setup and hold:

==================  ===============  ================  =================
input, limit, edge  0.5 ns           3.16 ns           20 ns
==================  ===============  ================  =================
A hold fall         0.245 (1.9 ps)   0.130 (11.7 ps)   0.750 (4750.0 ps)
A hold rise         0.633 (5.9 ps)   4.296 (37.0 ps)   27.656 (234.0 ps)
A setup fall        -0.156 (3.9 ps)  -0.025 (24.7 ps)  4.531 (156.0 ps)
A setup rise        0.116 (2.9 ps)   0.290 (18.5 ps)   1.367 (117.0 ps)
A_N hold fall       0.243 (1.8 ps)   0.130 (11.7 ps)   0.750 (4750.0 ps)
A_N hold rise       0.633 (5.9 ps)   4.296 (37.0 ps)   27.656 (234.0 ps)
A_N setup fall      -0.156 (3.9 ps)  -0.025 (24.7 ps)  4.531 (156.0 ps)
A_N setup rise      0.116 (2.9 ps)   0.309 (18.5 ps)   1.367 (117.0 ps)
==================  ===============  ================  =================

**ecrl_buf_2**, pins and leakage:

=========================  ============  ============
figure                     tt_025C_1v80  ss_100C_1v60
=========================  ============  ============
A capacitance (fF)         1.110         1.090
A_N capacitance (fF)       1.112         1.092
PC capacitance (fF)        8.251         8.259
leakage, A&!A_N&PC (pW)    63.76         471.52
leakage, !A&A_N&PC (pW)    63.76         471.52
leakage, !A&!A_N&!PC (pW)  18.21         23.78
=========================  ============  ============

The PC capacitance is the charge PC gives over its rise on toggling data, over vdd, less
the load, so it includes the crowbar current of each evaluation. A PC driver supplies more:
the charge below is what PC gives over its rise and the hold quarter on toggling data, with
the load, in fC.

**ecrl_buf_1**, PC charge:

============  =========  ============  ============
quarter (ns)  load (fF)  tt_025C_1v80  ss_100C_1v60
============  =========  ============  ============
0.5           0.5        9.62          8.92
0.5           2          12.34         11.26
0.5           5          18.44         16.41
3.16          0.5        11.35         9.58
3.16          2          13.33         11.33
3.16          5          17.26         15.50
20            0.5        13.56         9.26
20            2          15.87         12.00
20            5          17.15         15.17
============  =========  ============  ============

**ecrl_buf_2**, PC charge:

============  =========  ============  ============
quarter (ns)  load (fF)  tt_025C_1v80  ss_100C_1v60
============  =========  ============  ============
0.5           1          17.09         16.01
0.5           4          23.56         21.34
0.5           10         35.53         31.27
3.16          1          19.33         16.10
3.16          4          25.80         21.55
3.16          10         33.12         29.64
20            1          21.88         14.62
20            4          31.13         22.67
20            10         32.70         28.84
============  =========  ============  ============

Four-phase operation
--------------------

Each extracted cell and its Verilog model run the same data through all four quarters, with
null inputs in the hold quarter, at the longest and the shortest quarter of the working range
(run fourphase). The end of the evaluate quarter is printed but not judged, since the
specification asks for a valid level by the middle of the hold quarter.

==========  ============  ============  ============  ===================
cell        corner        quarter (ns)  point         readings that agree
==========  ============  ============  ============  ===================
ecrl_buf_1  tt_025C_1v80  20            evaluate end  22 of 22
ecrl_buf_1  tt_025C_1v80  20            hold end      22 of 22
ecrl_buf_1  tt_025C_1v80  20            hold mid      22 of 22
ecrl_buf_1  tt_025C_1v80  20            wait mid      22 of 22
ecrl_buf_1  tt_025C_1v80  0.5           evaluate end  11 of 22
ecrl_buf_1  tt_025C_1v80  0.5           hold end      22 of 22
ecrl_buf_1  tt_025C_1v80  0.5           hold mid      22 of 22
ecrl_buf_1  tt_025C_1v80  0.5           wait mid      22 of 22
ecrl_buf_1  ss_100C_1v60  20            evaluate end  22 of 22
ecrl_buf_1  ss_100C_1v60  20            hold end      22 of 22
ecrl_buf_1  ss_100C_1v60  20            hold mid      22 of 22
ecrl_buf_1  ss_100C_1v60  20            wait mid      22 of 22
ecrl_buf_1  ss_100C_1v60  0.5           evaluate end  11 of 22
ecrl_buf_1  ss_100C_1v60  0.5           hold end      22 of 22
ecrl_buf_1  ss_100C_1v60  0.5           hold mid      22 of 22
ecrl_buf_1  ss_100C_1v60  0.5           wait mid      22 of 22
ecrl_buf_2  tt_025C_1v80  20            evaluate end  22 of 22
ecrl_buf_2  tt_025C_1v80  20            hold end      22 of 22
ecrl_buf_2  tt_025C_1v80  20            hold mid      22 of 22
ecrl_buf_2  tt_025C_1v80  20            wait mid      22 of 22
ecrl_buf_2  tt_025C_1v80  0.5           evaluate end  11 of 22
ecrl_buf_2  tt_025C_1v80  0.5           hold end      22 of 22
ecrl_buf_2  tt_025C_1v80  0.5           hold mid      22 of 22
ecrl_buf_2  tt_025C_1v80  0.5           wait mid      22 of 22
ecrl_buf_2  ss_100C_1v60  20            evaluate end  22 of 22
ecrl_buf_2  ss_100C_1v60  20            hold end      22 of 22
ecrl_buf_2  ss_100C_1v60  20            hold mid      22 of 22
ecrl_buf_2  ss_100C_1v60  20            wait mid      22 of 22
ecrl_buf_2  ss_100C_1v60  0.5           evaluate end  11 of 22
ecrl_buf_2  ss_100C_1v60  0.5           hold end      22 of 22
ecrl_buf_2  ss_100C_1v60  0.5           hold mid      22 of 22
ecrl_buf_2  ss_100C_1v60  0.5           wait mid      22 of 22
==========  ============  ============  ============  ===================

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
