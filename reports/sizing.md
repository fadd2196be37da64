Written by the sizing study (python3 -m ecrl.sizing report) from the sessions of commit a614c29.

# Sizing report

Each cell and drive is sized in one session, one ngspice process a corner, by the rules of the architecture's sizing table. Widths are in um at L 0.15 um, given as fingers times finger width.

## Result

| cell | latch | pull_x_n | pull_x | candidates | simulations | session time |
|---|---|---|---|---|---|---|
| ecrl_buf_1 | 0.42 um | 0.42 um | 0.42 um | 7 | 8 | 29.1 s |
| ecrl_buf_2 | 2 x 0.43 um | 0.51 um | 0.51 um | 52 | 58 | 72.9 s |

## Drive

Current that X sources with PC at vdd and X held at vdd/2, and its ratio to the drive 1 cell of the same function.

| cell | tt current | ss current | ratio at tt | ratio at ss |
|---|---|---|---|---|
| ecrl_buf_1 | 60.21 uA | 38.61 uA | 1.000 | 1.000 |
| ecrl_buf_2 | 122.15 uA | 78.59 uA | 2.029 | 2.036 |

## DC study at the chosen widths

At tt with PC at vdd, from sweeps at 2 mV both ways. The peak gain is a lower bound set by the step. Energy is drawn from PC per cycle on toggling data with 5 ns quarters and 5 fF times the drive on each rail.

| cell | flip up | flip down | hysteresis | unity up | unity down | peak gain | rest | crowbar | energy |
|---|---|---|---|---|---|---|---|---|---|
| ecrl_buf_1 | 0.4328 V | -0.4328 V | 0.8656 V | 0.2818 V | -0.2818 V | over 1483 at 2 mV | 0.013 nA | 17.42 uA | 8.44 fJ |
| ecrl_buf_2 | 0.5988 V | -0.5988 V | 1.1977 V | 0.5561 V | -0.5561 V | over 1560 at 2 mV | 0.030 nA | 21.69 uA | 16.38 fJ |

## Sizing by ratio

What drive 1's widths times the drive would have given, beside the study's result.

| cell | by | widths | drive ratio at tt | at ss | flip up | flip down | energy |
|---|---|---|---|---|---|---|---|
| ecrl_buf_2 | study | latch 2 x 0.43 um, pull_x_n 0.51 um, pull_x 0.51 um | 2.029 | 2.036 | 0.5988 V | -0.5988 V | 16.38 fJ |
| ecrl_buf_2 | ratio | latch 2 x 0.42 um, pull_x_n 2 x 0.42 um, pull_x 2 x 0.42 um | 2.000 | 2.000 | 0.4329 V | -0.4329 V | 16.87 fJ |

## Candidates

Every simulation of each session in the order it ran. A drive figure is the ratio to drive 1, a swing the level in V of the named rail by mid-hold at ss and the shortest quarter, a flip point in V at tt, and an energy in fJ, which passes when it is lower than the chosen width's.

### ecrl_buf_1

| test | corner | widths | figure | result |
|---|---|---|---|---|
| flip up | tt_025C_1v80 | latch 0.42 um, pull_x_n 0.42 um, pull_x 0.42 um | 0.432906 | passes |
| swing X | ss_100C_1v60 | latch 0.42 um, pull_x_n 0.42 um, pull_x 0.42 um | 1.52207 | passes |
| flip down | tt_025C_1v80 | latch 0.42 um, pull_x_n 0.42 um, pull_x 0.42 um | -0.432906 | passes |
| swing X_N | ss_100C_1v60 | latch 0.42 um, pull_x_n 0.42 um, pull_x 0.42 um | 1.52207 | passes |
| energy | tt_025C_1v80 | latch 0.42 um, pull_x_n 0.42 um, pull_x 0.42 um | 8.4367 | passes |
| energy | tt_025C_1v80 | latch 0.42 um, pull_x_n 0.43 um, pull_x 0.42 um | 8.44465 | fails |
| energy | tt_025C_1v80 | latch 0.42 um, pull_x_n 0.42 um, pull_x 0.43 um | 8.44465 | fails |

### ecrl_buf_2

| test | corner | widths | figure | result |
|---|---|---|---|---|
| drive | tt_025C_1v80 | latch 0.42 um, pull_x_n 0.42 um, pull_x 0.42 um | 1 | fails |
| drive | tt_025C_1v80 | latch 5 x 0.6 um, pull_x_n 0.42 um, pull_x 0.42 um | 6.22169 | passes |
| drive | ss_100C_1v60 | latch 5 x 0.6 um, pull_x_n 0.42 um, pull_x 0.42 um | 6.14161 | passes |
| drive | tt_025C_1v80 | latch 3 x 0.52 um, pull_x_n 0.42 um, pull_x 0.42 um | 3.51551 | passes |
| drive | ss_100C_1v60 | latch 3 x 0.52 um, pull_x_n 0.42 um, pull_x 0.42 um | 3.57616 | passes |
| drive | tt_025C_1v80 | latch 2 x 0.46 um, pull_x_n 0.42 um, pull_x 0.42 um | 2.15144 | passes |
| drive | ss_100C_1v60 | latch 2 x 0.46 um, pull_x_n 0.42 um, pull_x 0.42 um | 2.17489 | passes |
| drive | tt_025C_1v80 | latch 0.55 um, pull_x_n 0.42 um, pull_x 0.42 um | 1.28949 | fails |
| drive | tt_025C_1v80 | latch 0.61 um, pull_x_n 0.42 um, pull_x 0.42 um | 1.43851 | fails |
| drive | tt_025C_1v80 | latch 2 x 0.42 um, pull_x_n 0.42 um, pull_x 0.42 um | 1.97187 | fails |
| drive | tt_025C_1v80 | latch 2 x 0.44 um, pull_x_n 0.42 um, pull_x 0.42 um | 2.06328 | passes |
| drive | ss_100C_1v60 | latch 2 x 0.44 um, pull_x_n 0.42 um, pull_x 0.42 um | 2.07239 | passes |
| drive | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.42 um, pull_x 0.42 um | 2.018 | passes |
| drive | ss_100C_1v60 | latch 2 x 0.43 um, pull_x_n 0.42 um, pull_x 0.42 um | 2.01941 | passes |
| flip up | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.42 um, pull_x 0.42 um | 0.643545 | fails |
| flip up | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 4 x 0.75 um, pull_x 0.42 um | 0.0144854 | passes |
| flip up | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 2 x 0.75 um, pull_x 0.42 um | 0.202445 | passes |
| flip up | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.8 um, pull_x 0.42 um | 0.413036 | passes |
| flip up | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.61 um, pull_x 0.42 um | 0.521168 | passes |
| flip up | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.51 um, pull_x 0.42 um | 0.585423 | passes |
| flip up | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.46 um, pull_x 0.42 um | 0.615582 | fails |
| flip up | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.48 um, pull_x 0.42 um | 0.601428 | fails |
| flip up | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.49 um, pull_x 0.42 um | 0.59555 | passes |
| swing X | ss_100C_1v60 | latch 2 x 0.43 um, pull_x_n 0.49 um, pull_x 0.42 um | 1.5317 | passes |
| flip down | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.49 um, pull_x 0.42 um | -0.655654 | fails |
| flip down | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.49 um, pull_x 4 x 0.75 um | -0.0185385 | passes |
| flip down | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.49 um, pull_x 2 x 0.75 um | -0.208519 | passes |
| flip down | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.49 um, pull_x 0.8 um | -0.420811 | passes |
| flip down | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.49 um, pull_x 0.61 um | -0.531272 | passes |
| flip down | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.49 um, pull_x 0.51 um | -0.59749 | passes |
| flip down | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.49 um, pull_x 0.46 um | -0.627505 | fails |
| flip down | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.49 um, pull_x 0.48 um | -0.61552 | fails |
| flip down | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.49 um, pull_x 0.49 um | -0.609458 | fails |
| flip down | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.49 um, pull_x 0.5 um | -0.603373 | fails |
| swing X_N | ss_100C_1v60 | latch 2 x 0.43 um, pull_x_n 0.49 um, pull_x 0.51 um | 1.52849 | passes |
| drive | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.49 um, pull_x 0.51 um | 2.02673 | passes |
| drive | ss_100C_1v60 | latch 2 x 0.43 um, pull_x_n 0.49 um, pull_x 0.51 um | 2.03282 | passes |
| drive | tt_025C_1v80 | latch 2 x 0.42 um, pull_x_n 0.49 um, pull_x 0.51 um | 1.97989 | fails |
| flip up | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.49 um, pull_x 0.51 um | 0.611467 | fails |
| flip up | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.5 um, pull_x 0.51 um | 0.605395 | fails |
| flip up | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.52 um, pull_x 0.51 um | 0.593449 | passes |
| flip up | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.51 um, pull_x 0.51 um | 0.599495 | passes |
| swing X | ss_100C_1v60 | latch 2 x 0.43 um, pull_x_n 0.51 um, pull_x 0.51 um | 1.52746 | passes |
| flip down | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.51 um, pull_x 0.51 um | -0.599495 | passes |
| flip down | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.51 um, pull_x 0.5 um | -0.605395 | fails |
| swing X_N | ss_100C_1v60 | latch 2 x 0.43 um, pull_x_n 0.51 um, pull_x 0.51 um | 1.52744 | passes |
| drive | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.51 um, pull_x 0.51 um | 2.02868 | passes |
| drive | ss_100C_1v60 | latch 2 x 0.43 um, pull_x_n 0.51 um, pull_x 0.51 um | 2.03567 | passes |
| drive | tt_025C_1v80 | latch 2 x 0.42 um, pull_x_n 0.51 um, pull_x 0.51 um | 1.98169 | fails |
| energy | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.51 um, pull_x 0.51 um | 16.3834 | passes |
| energy | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.52 um, pull_x 0.51 um | 16.3897 | fails |
| energy | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.51 um, pull_x 0.52 um | 16.3897 | fails |
