Written by the block report (python3 -m ecrl.block_report) from the block run of commit 7af607f.

# Block report

ecrl_adder4 is the dual-rail 4-bit adder of the architecture's section Block, placed and routed by flow/block.tcl. The utilisation is the area of the netlist's cells over the core area. Taps placed at the tap distance and taps placed as filler are counted on lines of their own.

## Figures

| figure | value |
|---|---|
| stated utilisation | 50% |
| utilisation of the netlist's cells | 49.8% |
| taps at the tap distance | 1.7% |
| taps as filler | 48.5% |
| core | 47.52 x 49.95 um, 15 rows |
| core area | 2373.6 um2 |
| die | 57.12 x 63.27 um |
| wire length | 2366.3 um |
| detailed-route violations | 0 |
| flow wall time | 18.2 s |
| threads of the flow | 2 |
| cores of the machine | 2 |

## Cells

| cell | role | count |
|---|---|---|
| ecrl_and2_1 | netlist | 12 |
| ecrl_ao21_1 | netlist | 12 |
| ecrl_buf_1 | netlist | 49 |
| ecrl_buf_2 | netlist | 1 |
| ecrl_tap | tap | 25 |
| ecrl_tap | fill | 720 |

## Wire by layer

| layer | length |
|---|---|
| met1 | 1112.7 um |
| met2 | 1168.4 um |
| met3 | 85.2 um |
