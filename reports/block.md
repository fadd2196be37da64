Written by the block report (python3 -m ecrl.block_report) from the block run of commit 5ae9c76.

# Block report

ecrl_adder4 is the dual-rail 4-bit adder of the architecture's section Block, placed and routed by flow/block.tcl. The utilisation is the area of the netlist's cells over the core area. Taps placed at the tap distance and taps placed as filler are counted on lines of their own.

## Figures

| figure | value |
|---|---|
| stated utilisation | 70% |
| utilisation of the netlist's cells | 69.4% |
| taps at the tap distance | 1.8% |
| taps as filler | 28.8% |
| core | 46.56 x 46.62 um, 14 rows |
| core area | 2170.6 um2 |
| die | 56.16 x 59.94 um |
| wire length | 2591.6 um |
| detailed-route violations | 0 |
| signal pins short of two on-grid access points | 0 of 547 |
| flow wall time | 21.8 s |
| threads of the flow | 2 |
| cores of the machine | 8 |

## Cells

| cell | role | count |
|---|---|---|
| ecrl_and2_1 | netlist | 12 |
| ecrl_ao21_1 | netlist | 12 |
| ecrl_buf_1 | netlist | 63 |
| ecrl_buf_2 | netlist | 8 |
| ecrl_tap | tap | 24 |
| ecrl_tap | fill | 391 |

## Wire by layer

| layer | length |
|---|---|
| met1 | 1262.8 um |
| met2 | 1190.0 um |
| met3 | 138.8 um |

## Timing

OpenSTA times the routed block with the parasitics that OpenROAD extracts (flow/sta.tcl), at both corners and at the shortest and the longest quarter of the working range. The table counts the violations of each kind.

| corner | quarter | setup | max capacitance | max transition | zero PC slew |
|---|---|---|---|---|---|
| tt_025C_1v80 | 0.7 ns | 0 | 0 | 0 | 0 |
| tt_025C_1v80 | 20 ns | 0 | 0 | 0 | 0 |
| ss_100C_1v60 | 0.7 ns | 0 | 0 | 0 | 0 |
| ss_100C_1v60 | 20 ns | 0 | 0 | 0 | 0 |
