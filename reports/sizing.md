Written by the sizing study (python3 -m ecrl.sizing report) from the sessions of commit 48c900f.

# Sizing report

Each cell and drive is sized in one session, one ngspice process a corner, by the rules of the architecture's sizing table. Widths are in um at L 0.15 um, given as fingers times finger width. A session's time is its wall time on one core at a time, loading included.

## Result

| cell | latch | pull_x_n | pull_x | candidates | simulations | loading | session time |
|---|---|---|---|---|---|---|---|
| ecrl_buf_1 | 0.42 um | 0.42 um | 0.42 um | 7 | 10 | 15.7 s | 17.2 s |
| ecrl_buf_2 | 2 x 0.43 um | 0.51 um | 0.51 um | 52 | 59 | 14.1 s | 24.1 s |
| ecrl_and2_1 | 0.42 um | 0.42 um | 0.42 um | 7 | 10 | 18.9 s | 21.3 s |
| ecrl_ao21_1 | 0.42 um | 0.42 um | 0.42 um | 7 | 10 | 19.1 s | 24.9 s |
| all | | | | 73 | 89 | 67.8 s | 87.6 s |

## Drive

Current that X sources with PC at vdd and X held at vdd/2, the least over the vectors that make X high, and its ratio to the drive 1 cell of the same function.

| cell | tt current | ss current | ratio at tt | ratio at ss |
|---|---|---|---|---|
| ecrl_buf_1 | 60.21 uA | 38.61 uA | 1.000 | 1.000 |
| ecrl_buf_2 | 122.15 uA | 78.59 uA | 2.029 | 2.036 |
| ecrl_and2_1 | 59.37 uA | 37.94 uA | 1.000 | 1.000 |
| ecrl_ao21_1 | 59.37 uA | 37.94 uA | 1.000 | 1.000 |

## DC study at the chosen widths

At tt with PC at vdd. Each pair is swept under every vector of the other pairs under which X follows it, at 20 mV and at 2 mV within 40 mV of each jump, so the flip points are read at 2 mV and the unity points mostly at 20 mV. The peak gain is a lower bound set by the step it is found at.

| cell | pair | other pairs | flip up | flip down | hysteresis | unity up | unity down | peak gain |
|---|---|---|---|---|---|---|---|---|
| ecrl_buf_1 | A | none | 0.4329 V | -0.4329 V | 0.8658 V | 0.2813 V | -0.2813 V | over 1482 at 2 mV |
| ecrl_buf_2 | A | none | 0.5995 V | -0.5995 V | 1.1990 V | 0.5561 V | -0.5561 V | over 1556 at 2 mV |
| ecrl_and2_1 | A | B = 1 | 0.5872 V | -0.4329 V | 1.0201 V | 0.5400 V | -0.2810 V | over 1536 at 2 mV |
| ecrl_and2_1 | B | A = 1 | 0.5050 V | -0.4329 V | 0.9379 V | 0.3952 V | -0.2810 V | over 1510 at 2 mV |
| ecrl_ao21_1 | A1 | A2 = 1, B1 = 0 | 0.5872 V | -0.5872 V | 1.1745 V | 0.5398 V | -0.5398 V | over 1535 at 2 mV |
| ecrl_ao21_1 | A2 | A1 = 1, B1 = 0 | 0.5050 V | -0.5872 V | 1.0923 V | 0.3950 V | -0.5402 V | over 1536 at 2 mV |
| ecrl_ao21_1 | B1 | A1 = 0, A2 = 0 | 0.4329 V | -0.4890 V | 0.9219 V | 0.2812 V | -0.3613 V | over 1507 at 2 mV |
| ecrl_ao21_1 | B1 | A1 = 0, A2 = 1 | 0.4329 V | -0.5050 V | 0.9379 V | 0.2810 V | -0.3952 V | over 1510 at 2 mV |
| ecrl_ao21_1 | B1 | A1 = 1, A2 = 0 | 0.4329 V | -0.5050 V | 0.9379 V | 0.2810 V | -0.3952 V | over 1510 at 2 mV |

The worst flip point of each direction over every pair and vector, the rest current of the worst valid vector, the crowbar current with every input at vdd/2 on the worse branch, and the energy drawn from PC per cycle on toggling data with 5 ns quarters and 5 fF times the drive on each rail.

| cell | flip up | flip down | rest | crowbar | energy |
|---|---|---|---|---|---|
| ecrl_buf_1 | 0.4329 V | -0.4329 V | 0.013 nA | 17.42 uA | 8.44 fJ |
| ecrl_buf_2 | 0.5995 V | -0.5995 V | 0.030 nA | 21.69 uA | 16.38 fJ |
| ecrl_and2_1 | 0.5872 V | -0.4329 V | 0.016 nA | 32.64 uA | 8.87 fJ |
| ecrl_ao21_1 | 0.5872 V | -0.5872 V | 0.019 nA | 22.80 uA | 9.31 fJ |

## Sizing by ratio

What drive 1's widths times the drive would have given, beside the study's result.

| cell | by | widths | drive ratio at tt | at ss | flip up | flip down | energy |
|---|---|---|---|---|---|---|---|
| ecrl_buf_2 | study | latch 2 x 0.43 um, pull_x_n 0.51 um, pull_x 0.51 um | 2.029 | 2.036 | 0.5995 V | -0.5995 V | 16.38 fJ |
| ecrl_buf_2 | ratio | latch 2 x 0.42 um, pull_x_n 2 x 0.42 um, pull_x 2 x 0.42 um | 2.000 | 2.000 | 0.4329 V | -0.4329 V | 16.87 fJ |

## Candidates

Every simulation of each session in the order it ran. A drive figure is the ratio to drive 1, a swing the level in V of the named rail by mid-hold at ss and the shortest quarter, a flip point in V at tt under the pair and vector that give the worst one, and an energy in fJ, which passes when it is lower than the chosen width's.

### ecrl_buf_1

| test | corner | widths | figure | result |
|---|---|---|---|---|
| flip up of A | tt_025C_1v80 | latch 0.42 um, pull_x_n 0.42 um, pull_x 0.42 um | 0.432906 | passes |
| swing X | ss_100C_1v60 | latch 0.42 um, pull_x_n 0.42 um, pull_x 0.42 um | 1.52207 | passes |
| flip down of A | tt_025C_1v80 | latch 0.42 um, pull_x_n 0.42 um, pull_x 0.42 um | -0.432906 | passes |
| swing X_N | ss_100C_1v60 | latch 0.42 um, pull_x_n 0.42 um, pull_x 0.42 um | 1.52207 | passes |
| energy | tt_025C_1v80 | latch 0.42 um, pull_x_n 0.42 um, pull_x 0.42 um | 8.4367 | passes |
| energy | tt_025C_1v80 | latch 0.42 um, pull_x_n 0.43 um, pull_x 0.42 um | 8.44465 | fails |
| energy | tt_025C_1v80 | latch 0.42 um, pull_x_n 0.42 um, pull_x 0.43 um | 8.44465 | fails |

### ecrl_buf_2

| test | corner | widths | figure | result |
|---|---|---|---|---|
| drive | tt_025C_1v80 | latch 0.42 um, pull_x_n 0.42 um, pull_x 0.42 um | 1 | fails |
| drive | tt_025C_1v80 | latch 5 x 0.6 um, pull_x_n 0.42 um, pull_x 0.42 um | 6.22165 | passes |
| drive | ss_100C_1v60 | latch 5 x 0.6 um, pull_x_n 0.42 um, pull_x 0.42 um | 6.14155 | passes |
| drive | tt_025C_1v80 | latch 3 x 0.52 um, pull_x_n 0.42 um, pull_x 0.42 um | 3.51548 | passes |
| drive | ss_100C_1v60 | latch 3 x 0.52 um, pull_x_n 0.42 um, pull_x 0.42 um | 3.57609 | passes |
| drive | tt_025C_1v80 | latch 2 x 0.46 um, pull_x_n 0.42 um, pull_x 0.42 um | 2.15142 | passes |
| drive | ss_100C_1v60 | latch 2 x 0.46 um, pull_x_n 0.42 um, pull_x 0.42 um | 2.17485 | passes |
| drive | tt_025C_1v80 | latch 0.55 um, pull_x_n 0.42 um, pull_x 0.42 um | 1.28948 | fails |
| drive | tt_025C_1v80 | latch 0.61 um, pull_x_n 0.42 um, pull_x 0.42 um | 1.4385 | fails |
| drive | tt_025C_1v80 | latch 2 x 0.42 um, pull_x_n 0.42 um, pull_x 0.42 um | 1.97185 | fails |
| drive | tt_025C_1v80 | latch 2 x 0.44 um, pull_x_n 0.42 um, pull_x 0.42 um | 2.06326 | passes |
| drive | ss_100C_1v60 | latch 2 x 0.44 um, pull_x_n 0.42 um, pull_x 0.42 um | 2.07236 | passes |
| drive | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.42 um, pull_x 0.42 um | 2.01799 | passes |
| drive | ss_100C_1v60 | latch 2 x 0.43 um, pull_x_n 0.42 um, pull_x 0.42 um | 2.01937 | passes |
| flip up of A | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.42 um, pull_x 0.42 um | 0.643545 | fails |
| flip up of A | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 4 x 0.75 um, pull_x 0.42 um | 0.0144854 | passes |
| flip up of A | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 2 x 0.75 um, pull_x 0.42 um | 0.202445 | passes |
| flip up of A | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.8 um, pull_x 0.42 um | 0.413036 | passes |
| flip up of A | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.61 um, pull_x 0.42 um | 0.521168 | passes |
| flip up of A | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.51 um, pull_x 0.42 um | 0.585423 | passes |
| flip up of A | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.46 um, pull_x 0.42 um | 0.615582 | fails |
| flip up of A | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.48 um, pull_x 0.42 um | 0.601428 | fails |
| flip up of A | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.49 um, pull_x 0.42 um | 0.59555 | passes |
| swing X | ss_100C_1v60 | latch 2 x 0.43 um, pull_x_n 0.49 um, pull_x 0.42 um | 1.5317 | passes |
| flip down of A | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.49 um, pull_x 0.42 um | -0.655654 | fails |
| flip down of A | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.49 um, pull_x 4 x 0.75 um | -0.0185385 | passes |
| flip down of A | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.49 um, pull_x 2 x 0.75 um | -0.208519 | passes |
| flip down of A | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.49 um, pull_x 0.8 um | -0.420811 | passes |
| flip down of A | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.49 um, pull_x 0.61 um | -0.531272 | passes |
| flip down of A | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.49 um, pull_x 0.51 um | -0.59749 | passes |
| flip down of A | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.49 um, pull_x 0.46 um | -0.627505 | fails |
| flip down of A | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.49 um, pull_x 0.48 um | -0.61552 | fails |
| flip down of A | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.49 um, pull_x 0.49 um | -0.609458 | fails |
| flip down of A | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.49 um, pull_x 0.5 um | -0.603373 | fails |
| swing X_N | ss_100C_1v60 | latch 2 x 0.43 um, pull_x_n 0.49 um, pull_x 0.51 um | 1.52849 | passes |
| drive | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.49 um, pull_x 0.51 um | 2.02672 | passes |
| drive | ss_100C_1v60 | latch 2 x 0.43 um, pull_x_n 0.49 um, pull_x 0.51 um | 2.0328 | passes |
| drive | tt_025C_1v80 | latch 2 x 0.42 um, pull_x_n 0.49 um, pull_x 0.51 um | 1.97988 | fails |
| flip up of A | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.49 um, pull_x 0.51 um | 0.611467 | fails |
| flip up of A | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.5 um, pull_x 0.51 um | 0.605395 | fails |
| flip up of A | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.52 um, pull_x 0.51 um | 0.593449 | passes |
| flip up of A | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.51 um, pull_x 0.51 um | 0.599495 | passes |
| swing X | ss_100C_1v60 | latch 2 x 0.43 um, pull_x_n 0.51 um, pull_x 0.51 um | 1.52746 | passes |
| flip down of A | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.51 um, pull_x 0.51 um | -0.599495 | passes |
| flip down of A | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.51 um, pull_x 0.5 um | -0.605395 | fails |
| swing X_N | ss_100C_1v60 | latch 2 x 0.43 um, pull_x_n 0.51 um, pull_x 0.51 um | 1.52744 | passes |
| drive | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.51 um, pull_x 0.51 um | 2.02867 | passes |
| drive | ss_100C_1v60 | latch 2 x 0.43 um, pull_x_n 0.51 um, pull_x 0.51 um | 2.03565 | passes |
| drive | tt_025C_1v80 | latch 2 x 0.42 um, pull_x_n 0.51 um, pull_x 0.51 um | 1.98168 | fails |
| energy | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.51 um, pull_x 0.51 um | 16.3834 | passes |
| energy | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.52 um, pull_x 0.51 um | 16.3897 | fails |
| energy | tt_025C_1v80 | latch 2 x 0.43 um, pull_x_n 0.51 um, pull_x 0.52 um | 16.3897 | fails |

### ecrl_and2_1

| test | corner | widths | figure | result |
|---|---|---|---|---|
| flip up of A with B = 1 | tt_025C_1v80 | latch 0.42 um, pull_x_n 0.42 um, pull_x 0.42 um | 0.587247 | passes |
| swing X | ss_100C_1v60 | latch 0.42 um, pull_x_n 0.42 um, pull_x 0.42 um | 1.46484 | passes |
| flip down of A with B = 1 | tt_025C_1v80 | latch 0.42 um, pull_x_n 0.42 um, pull_x 0.42 um | -0.432899 | passes |
| swing X_N | ss_100C_1v60 | latch 0.42 um, pull_x_n 0.42 um, pull_x 0.42 um | 1.52344 | passes |
| energy | tt_025C_1v80 | latch 0.42 um, pull_x_n 0.42 um, pull_x 0.42 um | 8.86685 | passes |
| energy | tt_025C_1v80 | latch 0.42 um, pull_x_n 0.43 um, pull_x 0.42 um | 8.8751 | fails |
| energy | tt_025C_1v80 | latch 0.42 um, pull_x_n 0.42 um, pull_x 0.43 um | 8.88035 | fails |

### ecrl_ao21_1

| test | corner | widths | figure | result |
|---|---|---|---|---|
| flip up of A1 with A2 = 1, B1 = 0 | tt_025C_1v80 | latch 0.42 um, pull_x_n 0.42 um, pull_x 0.42 um | 0.587245 | passes |
| swing X | ss_100C_1v60 | latch 0.42 um, pull_x_n 0.42 um, pull_x 0.42 um | 1.47122 | passes |
| flip down of A1 with A2 = 1, B1 = 0 | tt_025C_1v80 | latch 0.42 um, pull_x_n 0.42 um, pull_x 0.42 um | -0.587245 | passes |
| swing X_N | ss_100C_1v60 | latch 0.42 um, pull_x_n 0.42 um, pull_x 0.42 um | 1.4689 | passes |
| energy | tt_025C_1v80 | latch 0.42 um, pull_x_n 0.42 um, pull_x 0.42 um | 9.30945 | passes |
| energy | tt_025C_1v80 | latch 0.42 um, pull_x_n 0.43 um, pull_x 0.42 um | 9.3231 | fails |
| energy | tt_025C_1v80 | latch 0.42 um, pull_x_n 0.42 um, pull_x 0.43 um | 9.32275 | fails |
