.. written by ecrl/datasheet.py (make datasheet) from the runs named in it

Datasheet of ecrl_buf_1 and ecrl_tap
====================================

ecrl_buf_1 is the drive 1 buffer of the library, X = A in dual rail. Its latch is a pair of
cross-coupled pfet_01v8 devices fed from PC, and one nfet_01v8 in each pull-down network.
ecrl_tap ties the n-well to VPWR and the substrate to VGND and has no logic. Every figure
below comes from the extracted netlists (signoff extract) of commit f96c0f0, with the
combined sky130A models, in the run named beside it.

Runs
----

================  ==============================  =========================================
run               command                         what it measures
================  ==============================  =========================================
range             python3 -m ecrl.working_range   residual and swing against the PC quarter
characterisation  python3 -m ecrl.characterise    Liberty tables, one session per corner
dc                python3 -m ecrl.dc run          benches/dc.sp, the DC study
energy            python3 -m ecrl.energy run      benches/energy.sp, energy per cycle
tap               benches/tap.sp and ecrl/tap.py  leakage and ties of ecrl_tap
fourphase         python3 -m ecrl.fourphase       transistors against the Verilog model
================  ==============================  =========================================

All were run by `make datasheet` on commit f96c0f0.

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
toggling and repeating data, with 5 fF on each rail (run range). The stated low level is
0.9 V at both corners, and the swing must reach 1.62 V at tt and 1.44 V at ss.

**The working range is 0.5 ns to 20 ns quarters.**

============  ===============  ============  ===============  ============  =====
quarter (ns)  tt residual (V)  tt swing (V)  ss residual (V)  ss swing (V)  range
============  ===============  ============  ===============  ============  =====
0.2           1.118            1.182         1.084            0.767         out
0.3           1.003            1.549         1.018            1.087         out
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

DC study
--------

PC is held at vdd and vd = v(A) - v(A_N) is swept both ways at a common mode of vdd/2
(run dc). The gain is a lower bound, since the curve jumps within one sweep step.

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

Energy
------

Energy drawn from PC per cycle with the data toggling every cycle, 5 ns quarters and 5 fF
on each rail (run energy). The bench takes the larger of two cycles and checks it against
ngspice's own integral over ten cycles and against the sum of the devices' dissipation.

======================================  ============  ============
figure                                  tt_025C_1v80  ss_100C_1v60
======================================  ============  ============
energy per cycle (fJ)                   10.95         9.68
first and second cycle (fJ)             10.95, 10.84  9.68, 9.54
ten-cycle integral over ten (fJ)        10.90         9.61
devices' dissipation, first cycle (fJ)  11.04         9.76
residual after recovery (V)             0.669         0.625
======================================  ============  ============

Timing
------

The library files lib/ecrl__CORNER.lib hold these tables (run characterisation). PC and every
input edge were straight ramps one quarter long, and the PC transition is 0.3 times the quarter.
Delays are taken at 50% of vdd on rising edges and 75% on falling ones, and slews between 60% and 90%, because a recovering
rail stops at its residual. Every edge follows three cycles of data, and the worse of toggled
and repeated data is taken.

**tt_025C_1v80**, X (X_N within a few percent), delays and slews in ns:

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

**ss_100C_1v60**, X (X_N within a few percent), delays and slews in ns:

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
lets the input arrive after that point. The step is the search's last bracket.

**tt_025C_1v80**:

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

**ss_100C_1v60**:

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

Where every staggered copy of a search passed, the far end of the search bounds the limit
from above and the table says bound.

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

The PC capacitance is the charge PC gives over its rise on toggling data, over vdd, less
the load, so it includes the crowbar current of each evaluation. A PC driver supplies more:
the charge below is what PC gives over its rise and the hold quarter on toggling data, with
the load, in fC.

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

Four-phase operation
--------------------

The extracted cell and its Verilog model run the same data through all four quarters, with
null inputs in the hold quarter, at the longest and the shortest quarter of the working range
(run fourphase). The end of the evaluate quarter is printed but not judged, since the
specification asks for a valid level by the middle of the hold quarter.

============  ============  ============  ===================
corner        quarter (ns)  point         readings that agree
============  ============  ============  ===================
tt_025C_1v80  20            evaluate end  22 of 22
tt_025C_1v80  20            hold end      22 of 22
tt_025C_1v80  20            hold mid      22 of 22
tt_025C_1v80  20            wait mid      22 of 22
tt_025C_1v80  0.5           evaluate end  11 of 22
tt_025C_1v80  0.5           hold end      22 of 22
tt_025C_1v80  0.5           hold mid      22 of 22
tt_025C_1v80  0.5           wait mid      22 of 22
ss_100C_1v60  20            evaluate end  22 of 22
ss_100C_1v60  20            hold end      22 of 22
ss_100C_1v60  20            hold mid      22 of 22
ss_100C_1v60  20            wait mid      22 of 22
ss_100C_1v60  0.5           evaluate end  11 of 22
ss_100C_1v60  0.5           hold end      22 of 22
ss_100C_1v60  0.5           hold mid      22 of 22
ss_100C_1v60  0.5           wait mid      22 of 22
============  ============  ============  ===================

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
