Written by the sizing study (python3 -m ecrl.sizing report) from the sessions of commit 2109c7b.

# Sizing report

Each cell and drive is sized in one session, one ngspice process a corner, by the rules of the architecture's sizing table. Widths are in um at L 0.15 um, given as fingers times finger width.

## Result

| cell | latch | pull_x_n | pull_x | candidates | simulations | session time |
|---|---|---|---|---|---|---|
| ecrl_buf_1 | 0.42 um | 0.42 um | 0.42 um | 6 | 8 | 32.2 s |
| ecrl_buf_2 | 2 x 0.43 um | 0.46 um | 0.46 um | 48 | 55 | 74.1 s |

## Drive

Current that X sources with PC at vdd and X held at vdd/2, and its ratio to the drive 1 cell of the same function.

| cell | tt current | ss current | ratio at tt | ratio at ss |
|---|---|---|---|---|
| ecrl_buf_1 | 53.97 uA | 35.47 uA | 1.000 | 1.000 |
| ecrl_buf_2 | 109.17 uA | 71.91 uA | 2.023 | 2.027 |

## DC study at the chosen widths

At tt with PC at vdd, from sweeps at 2 mV both ways. The peak gain is a lower bound set by the step. Energy is drawn from PC per cycle on toggling data with 5 ns quarters and 5 fF times the drive on each rail.

| cell | flip up | flip down | hysteresis | unity up | unity down | peak gain | rest | crowbar | energy |
|---|---|---|---|---|---|---|---|---|---|
| ecrl_buf_1 | 0.4088 V | -0.4088 V | 0.8176 V | 0.2298 V | -0.2298 V | over 1464 at 2 mV | 0.013 nA | 16.63 uA | 8.55 fJ |
| ecrl_buf_2 | 0.5988 V | -0.5988 V | 1.1977 V | 0.5577 V | -0.5577 V | over 1559 at 2 mV | 0.029 nA | 19.03 uA | 16.59 fJ |

## Sizing by ratio

What drive 1's widths times the drive would have given, beside the study's result.

| cell | by | widths | drive ratio at tt | at ss | flip up | flip down | energy |
|---|---|---|---|---|---|---|---|
| ecrl_buf_2 | study | latch 2 x 0.43 um, pull_x_n 0.46 um, pull_x 0.46 um | 2.023 | 2.027 | 0.5988 V | -0.5988 V | 16.59 fJ |
| ecrl_buf_2 | ratio | latch 2 x 0.42 um, pull_x_n 2 x 0.42 um, pull_x 2 x 0.42 um | 2.000 | 2.000 | 0.4088 V | -0.4088 V | 17.11 fJ |

## Candidates

Every simulation of each session in the order it ran. A drive figure is the ratio to drive 1, a swing the least level in V by mid-hold at ss and the shortest quarter, a flip point in V at tt, and an energy in fJ, which passes when it is lower than the chosen width's.

### ecrl_buf_1

| test | corner | widths | figure | result |
|---|---|---|---|---|
| swing | ss_100C_1v60 | latch 0.42 um, pull_x_n 0.42 um, pull_x 0.42 um | 1.48528 | passes |
| flip up | tt_025C_1v80 | latch 0.42 um, pull_x_n 0.42 um, pull_x 0.42 um | 0.408765 | passes |
| flip down | tt_025C_1v80 | latch 0.42 um, pull_x_n 0.42 um, pull_x 0.42 um | -0.408765 | passes |
| energy | tt_025C_1v80 | latch 0.42 um, pull_x_n 0.42 um, pull_x 0.42 um | 8.5529 | passes |
| energy | tt_025C_1v80 | latch 0.42 um, pull_x_n 0.43 um, pull_x 0.42 um | 8.5606 | fails |
| energy | tt_025C_1v80 | latch 0.42 um, pull_x_n 0.42 um, pull_x 0.43 um | 8.5606 | fails |

### ecrl_buf_2

| test | corner | widths | figure | result |
|---|---|---|---|---|
| drive | tt_025C_1v80 | latch 0.42 um, pull_x_n 0.42 um, pull_x 0.42 um | 1 | fails |
| drive | tt_025C_1v80 | latch 5 x 0.6 um, pull_x_n 0.42 um, pull_x 0.42 um | 6.19286 | passes |
| drive | ss_100C_1v60 | latch 5 x 0.6 um, pull_x_n 0.42 um, pull_x 0.42 um | 6.12686 | passes |
| drive | tt_025C_1v80 | latch 3 x 0.52 um, pull_x_n 0.42 um, pull_x 0.42 um | 3.52171 | passes |
| drive | ss_100C_1v60 | latch 3 x 0.52 um, pull_x_n 0.42 um, pull_x 0.42 um | 3.57812 | passes |
| drive | tt_025C_1v80 | latch 2 x 0.46 um, pull_x_n 0.42 um, pull_x 0.42 um | 2.15347 | passes |
| drive | ss_100C_1v60 | latch 2 x 0.46 um, pull_x_n 0.42 um, pull_x 0.42 um | 2.1753 | passes |
| drive | tt_025C_1v80 | latch 0.55 um, pull_x_n 0.42 um, pull_x 0.42 um | 1.2999 | fails |
| drive | tt_025C_1v80 | latch 0.61 um, pull_x_n 0.42 um, pull_x 0.42 um | 1.45147 | fails |
| drive | tt_025C_1v80 | latch 2 x 0.42 um, pull_x_n 0.42 um, pull_x 0.42 um | 1.96921 | fails |
| drive | tt_025C_1v80 | latch 2 x 0.44 um, pull_x_n 0.42 um, pull_x 0.42 um | 2.06288 | passes |
| drive | ss_100C_1v60 | latch 2 x 0.44 um, pull_x_n 0.42 um, pull_x 0.42 um | 2.07171 | passes |
| drive | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.42 um, pull_x 0.42 um | 2.01646 | passes |
| drive | ss_100C_1v60 | latch 2 x 0.43 um, pull_x_n 0.42 um, pull_x 0.42 um | 2.01828 | passes |
| swing | ss_100C_1v60 | latch 2 x 0.43 um, pull_x_n 0.42 um, pull_x 0.42 um | 1.48495 | passes |
| flip up | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.42 um, pull_x 0.42 um | 0.619613 | fails |
| flip up | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 4 x 0.75 um, pull_x 0.42 um | -0.00351175 | passes |
| flip up | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 2 x 0.75 um, pull_x 0.42 um | 0.180221 | passes |
| flip up | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.8 um, pull_x 0.42 um | 0.384866 | passes |
| flip up | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.61 um, pull_x 0.42 um | 0.495232 | passes |
| flip up | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.51 um, pull_x 0.42 um | 0.559192 | passes |
| flip up | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.46 um, pull_x 0.42 um | 0.589473 | passes |
| flip up | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.44 um, pull_x 0.42 um | 0.60345 | fails |
| flip up | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.45 um, pull_x 0.42 um | 0.597536 | passes |
| flip down | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.45 um, pull_x 0.42 um | -0.627499 | fails |
| flip down | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.45 um, pull_x 4 x 0.75 um | 0.00148045 | passes |
| flip down | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.45 um, pull_x 2 x 0.75 um | -0.182337 | passes |
| flip down | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.45 um, pull_x 0.8 um | -0.388902 | passes |
| flip down | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.45 um, pull_x 0.61 um | -0.498978 | passes |
| flip down | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.45 um, pull_x 0.51 um | -0.565327 | passes |
| flip down | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.45 um, pull_x 0.46 um | -0.597499 | passes |
| flip down | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.45 um, pull_x 0.44 um | -0.6115 | fails |
| flip down | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.45 um, pull_x 0.45 um | -0.603407 | fails |
| drive | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.45 um, pull_x 0.46 um | 2.02123 | passes |
| drive | ss_100C_1v60 | latch 2 x 0.43 um, pull_x_n 0.45 um, pull_x 0.46 um | 2.02514 | passes |
| drive | tt_025C_1v80 | latch 2 x 0.42 um, pull_x_n 0.45 um, pull_x 0.46 um | 1.9736 | fails |
| swing | ss_100C_1v60 | latch 2 x 0.43 um, pull_x_n 0.45 um, pull_x 0.46 um | 1.48667 | passes |
| flip up | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.45 um, pull_x 0.46 um | 0.605425 | fails |
| flip up | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.46 um, pull_x 0.46 um | 0.599503 | passes |
| flip down | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.46 um, pull_x 0.46 um | -0.599503 | passes |
| flip down | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.46 um, pull_x 0.45 um | -0.605425 | fails |
| drive | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.46 um, pull_x 0.46 um | 2.02265 | passes |
| drive | ss_100C_1v60 | latch 2 x 0.43 um, pull_x_n 0.46 um, pull_x 0.46 um | 2.02712 | passes |
| drive | tt_025C_1v80 | latch 2 x 0.42 um, pull_x_n 0.46 um, pull_x 0.46 um | 1.97491 | fails |
| swing | ss_100C_1v60 | latch 2 x 0.43 um, pull_x_n 0.46 um, pull_x 0.46 um | 1.48853 | passes |
| energy | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.46 um, pull_x 0.46 um | 16.5886 | passes |
| energy | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.47 um, pull_x 0.46 um | 16.5924 | fails |
| energy | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.46 um, pull_x 0.47 um | 16.5924 | fails |
