<!-- written by the time-step study: python3 -m ecrl.step_study -->

# Time-step study

Run of commit 40acbb3. Every cell was characterised at each corner twice, once at the characterisation's largest time steps and once at half of each. The table gives, for each table of each cell and corner, the figure that moved most and its move, which must stay under 1% of the halved step's figure, or of the quarter for a setup or hold.

Largest steps at the step, per quarter of the index: arcs 25 ps, 25 ps, 25 ps; searches 17.5 ps, 93.5 ps, 250 ps.

| cell and corner | table | figure | at the step | at half the step | move |
|---|---|---|---|---|---|
| ecrl_buf_1__tt_025C_1v80 | cell_rise | X at 0.7 ns and 0.5 fF | 218.4 ps | 218.1 ps | 0.115% |
| ecrl_buf_1__tt_025C_1v80 | rise_transition | X at 0.7 ns and 5 fF | 156.2 ps | 155.9 ps | 0.209% |
| ecrl_buf_1__tt_025C_1v80 | cell_fall | X_N at 0.7 ns and 5 fF | 80.86 ps | 80.73 ps | 0.165% |
| ecrl_buf_1__tt_025C_1v80 | fall_transition | X_N at 0.7 ns and 5 fF | 279 ps | 278.8 ps | 0.082% |
| ecrl_buf_1__tt_025C_1v80 | energy | 0.7 ns and 0.5 fF | 8.323 fJ | 8.349 fJ | 0.314% |
| ecrl_buf_1__tt_025C_1v80 | PC charge | 0.7 ns and 0.5 fF | 10.1 fC | 10.13 fC | 0.254% |
| ecrl_buf_1__tt_025C_1v80 | pin capacitance | PC at 0.7 ns | 4.985 fF | 4.999 fF | 0.289% |
| ecrl_buf_1__tt_025C_1v80 | hold | A.hold.fall at 3.74 ns | -0.4827 ns | -0.4732 ns | 0.253% of the quarter |
| ecrl_buf_1__tt_025C_1v80 | setup | A_N.setup.rise at 20 ns | 0 ns | 0.08 ns | 0.400% of the quarter |
| ecrl_buf_2__tt_025C_1v80 | cell_rise | X_N at 0.7 ns and 1 fF | 198 ps | 197.7 ps | 0.152% |
| ecrl_buf_2__tt_025C_1v80 | rise_transition | X_N at 0.7 ns and 1 fF | 148.8 ps | 149.4 ps | 0.381% |
| ecrl_buf_2__tt_025C_1v80 | cell_fall | X_N at 0.7 ns and 10 fF | 75.55 ps | 75.42 ps | 0.167% |
| ecrl_buf_2__tt_025C_1v80 | fall_transition | X_N at 0.7 ns and 10 fF | 273.9 ps | 273.6 ps | 0.079% |
| ecrl_buf_2__tt_025C_1v80 | energy | 0.7 ns and 1 fF | 13.41 fJ | 13.47 fJ | 0.442% |
| ecrl_buf_2__tt_025C_1v80 | PC charge | 0.7 ns and 1 fF | 17.94 fC | 18 fC | 0.326% |
| ecrl_buf_2__tt_025C_1v80 | pin capacitance | PC at 0.7 ns | 8.801 fF | 8.835 fF | 0.385% |
| ecrl_buf_2__tt_025C_1v80 | hold | A_N.hold.fall at 3.74 ns | -0.3406 ns | -0.3311 ns | 0.253% of the quarter |
| ecrl_buf_2__tt_025C_1v80 | setup | A.setup.fall at 20 ns | 5.893 ns | 5.787 ns | 0.533% of the quarter |
| ecrl_and2_1__tt_025C_1v80 | cell_rise | X_N at 0.7 ns and 0.5 fF | 221 ps | 221.4 ps | 0.167% |
| ecrl_and2_1__tt_025C_1v80 | rise_transition | X at 0.7 ns and 5 fF | 156.6 ps | 155.9 ps | 0.450% |
| ecrl_and2_1__tt_025C_1v80 | cell_fall | X_N at 0.7 ns and 5 fF | 81.27 ps | 81.13 ps | 0.167% |
| ecrl_and2_1__tt_025C_1v80 | fall_transition | X_N at 0.7 ns and 5 fF | 280.8 ps | 280.6 ps | 0.049% |
| ecrl_and2_1__tt_025C_1v80 | energy | 0.7 ns and 0.5 fF | 11.09 fJ | 11.14 fJ | 0.400% |
| ecrl_and2_1__tt_025C_1v80 | PC charge | 0.7 ns and 0.5 fF | 12.14 fC | 12.18 fC | 0.301% |
| ecrl_and2_1__tt_025C_1v80 | pin capacitance | PC at 0.7 ns | 6.041 fF | 6.061 fF | 0.327% |
| ecrl_and2_1__tt_025C_1v80 | hold | B.hold.rise at 0.7 ns | 0.5152 ns | 0.5208 ns | 0.800% of the quarter |
| ecrl_and2_1__tt_025C_1v80 | setup | A_N.setup.fall at 20 ns | 5.893 ns | 5.787 ns | 0.533% of the quarter |
| ecrl_ao21_1__tt_025C_1v80 | cell_rise | X at 0.7 ns and 0.5 fF | 251.1 ps | 251.3 ps | 0.071% |
| ecrl_ao21_1__tt_025C_1v80 | rise_transition | X at 0.7 ns and 5 fF | 168.3 ps | 167.5 ps | 0.484% |
| ecrl_ao21_1__tt_025C_1v80 | cell_fall | X at 0.7 ns and 2 fF | 47.7 ps | 47.63 ps | 0.138% |
| ecrl_ao21_1__tt_025C_1v80 | fall_transition | X_N at 0.7 ns and 5 fF | 279.8 ps | 279.7 ps | 0.035% |
| ecrl_ao21_1__tt_025C_1v80 | energy | 0.7 ns and 0.5 fF | 11.3 fJ | 11.35 fJ | 0.384% |
| ecrl_ao21_1__tt_025C_1v80 | PC charge | 0.7 ns and 0.5 fF | 12.28 fC | 12.31 fC | 0.290% |
| ecrl_ao21_1__tt_025C_1v80 | pin capacitance | PC at 0.7 ns | 6.117 fF | 6.137 fF | 0.315% |
| ecrl_ao21_1__tt_025C_1v80 | hold | B1_N.hold.rise at 3.74 ns | 3.201 ns | 3.172 ns | 0.800% of the quarter |
| ecrl_ao21_1__tt_025C_1v80 | setup | A2.setup.fall at 20 ns | 6.213 ns | 6.107 ns | 0.533% of the quarter |
| ecrl_buf_1__ss_100C_1v60 | cell_rise | X_N at 0.7 ns and 2 fF | 309.4 ps | 309.6 ps | 0.061% |
| ecrl_buf_1__ss_100C_1v60 | rise_transition | X_N at 0.7 ns and 2 fF | 137.9 ps | 137.7 ps | 0.132% |
| ecrl_buf_1__ss_100C_1v60 | cell_fall | X at 0.7 ns and 5 fF | 115 ps | 114.8 ps | 0.105% |
| ecrl_buf_1__ss_100C_1v60 | fall_transition | X_N at 0.7 ns and 5 fF | 333.1 ps | 333 ps | 0.045% |
| ecrl_buf_1__ss_100C_1v60 | energy | 0.7 ns and 0.5 fF | 7.655 fJ | 7.671 fJ | 0.209% |
| ecrl_buf_1__ss_100C_1v60 | PC charge | 0.7 ns and 0.5 fF | 9.198 fC | 9.215 fC | 0.193% |
| ecrl_buf_1__ss_100C_1v60 | pin capacitance | PC at 0.7 ns | 4.953 fF | 4.966 fF | 0.260% |
| ecrl_buf_1__ss_100C_1v60 | hold | A.hold.rise at 20 ns | 28.48 ns | 28.48 ns | 0.000% of the quarter |
| ecrl_buf_1__ss_100C_1v60 | setup | A_N.setup.rise at 20 ns | 0.88 ns | 0.96 ns | 0.400% of the quarter |
| ecrl_buf_2__ss_100C_1v60 | cell_rise | X at 0.7 ns and 4 fF | 304.2 ps | 304.6 ps | 0.128% |
| ecrl_buf_2__ss_100C_1v60 | rise_transition | X_N at 0.7 ns and 10 fF | 170.5 ps | 169.5 ps | 0.620% |
| ecrl_buf_2__ss_100C_1v60 | cell_fall | X_N at 0.7 ns and 10 fF | 105 ps | 104.8 ps | 0.158% |
| ecrl_buf_2__ss_100C_1v60 | fall_transition | X_N at 0.7 ns and 10 fF | 322.2 ps | 322.4 ps | 0.064% |
| ecrl_buf_2__ss_100C_1v60 | energy | 0.7 ns and 1 fF | 12.37 fJ | 12.41 fJ | 0.328% |
| ecrl_buf_2__ss_100C_1v60 | PC charge | 0.7 ns and 1 fF | 16.45 fC | 16.49 fC | 0.256% |
| ecrl_buf_2__ss_100C_1v60 | pin capacitance | PC at 0.7 ns | 8.986 fF | 9.013 fF | 0.299% |
| ecrl_buf_2__ss_100C_1v60 | hold | A.hold.fall at 3.74 ns | 0.0763 ns | 0.08577 ns | 0.253% of the quarter |
| ecrl_buf_2__ss_100C_1v60 | setup | A.setup.fall at 20 ns | 4.4 ns | 4.4 ns | 0.000% of the quarter |
| ecrl_and2_1__ss_100C_1v60 | cell_rise | X at 0.7 ns and 0.5 fF | 322.4 ps | 323 ps | 0.195% |
| ecrl_and2_1__ss_100C_1v60 | rise_transition | X at 0.7 ns and 5 fF | 183.3 ps | 182.7 ps | 0.361% |
| ecrl_and2_1__ss_100C_1v60 | cell_fall | X at 0.7 ns and 5 fF | 118.9 ps | 118.7 ps | 0.141% |
| ecrl_and2_1__ss_100C_1v60 | fall_transition | X at 0.7 ns and 5 fF | 341.8 ps | 342 ps | 0.053% |
| ecrl_and2_1__ss_100C_1v60 | energy | 0.7 ns and 0.5 fF | 11.19 fJ | 11.23 fJ | 0.340% |
| ecrl_and2_1__ss_100C_1v60 | PC charge | 0.7 ns and 0.5 fF | 11.74 fC | 11.77 fC | 0.270% |
| ecrl_and2_1__ss_100C_1v60 | pin capacitance | PC at 0.7 ns | 5.926 fF | 5.944 fF | 0.301% |
| ecrl_and2_1__ss_100C_1v60 | hold | A.hold.fall at 3.74 ns | 0.09525 ns | 0.1047 ns | 0.253% of the quarter |
| ecrl_and2_1__ss_100C_1v60 | setup | A_N.setup.fall at 0.7 ns | -0.1969 ns | -0.2007 ns | 0.533% of the quarter |
| ecrl_ao21_1__ss_100C_1v60 | cell_rise | X at 0.7 ns and 0.5 fF | 323.5 ps | 324.1 ps | 0.195% |
| ecrl_ao21_1__ss_100C_1v60 | rise_transition | X at 0.7 ns and 5 fF | 194.2 ps | 193.1 ps | 0.546% |
| ecrl_ao21_1__ss_100C_1v60 | cell_fall | X at 0.7 ns and 5 fF | 120.5 ps | 120.3 ps | 0.148% |
| ecrl_ao21_1__ss_100C_1v60 | fall_transition | X at 0.7 ns and 2 fF | 261.6 ps | 261.5 ps | 0.032% |
| ecrl_ao21_1__ss_100C_1v60 | energy | 0.7 ns and 0.5 fF | 11.3 fJ | 11.33 fJ | 0.316% |
| ecrl_ao21_1__ss_100C_1v60 | PC charge | 0.7 ns and 0.5 fF | 11.8 fC | 11.83 fC | 0.253% |
| ecrl_ao21_1__ss_100C_1v60 | pin capacitance | PC at 0.7 ns | 5.933 fF | 5.949 fF | 0.278% |
| ecrl_ao21_1__ss_100C_1v60 | hold | A2.hold.rise at 3.74 ns | 2.394 ns | 2.364 ns | 0.800% of the quarter |
| ecrl_ao21_1__ss_100C_1v60 | setup | B1_N.setup.rise at 3.74 ns | 0.2693 ns | 0.2842 ns | 0.400% of the quarter |

Tables that moved by 1% or more: 0.
