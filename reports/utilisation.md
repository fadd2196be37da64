Written by the utilisation study (python3 -m ecrl.utilisation) from the study run of commit 5ae9c76, 8 cores, 2 threads a step.

# Utilisation study

ecrl_adder4 is placed and routed by flow/block.tcl at each stated utilisation, every step in a run of its own. The utilisation is the area of the netlist's cells over the core area. Taps placed at the tap distance have their own column, and taps placed as filler are left out. A step is clean when detailed routing leaves no violation, every signal pin has two distinct on-grid access points and OpenSTA finds no setup, max-capacitance, max-transition or PC slew violation at either corner and either end of the working range (flow/sta.tcl). Load violations count max-capacitance and max-transition violations together over both corners and both quarters. When the flow stops, the row gives the tool's first error line and the wall time up to it.

## Steps

| stated utilisation | utilisation of the netlist's cells | taps at the tap distance | core | detailed-route violations | pin-access misses | setup violations | load violations | wire length | flow wall time | result |
|---|---|---|---|---|---|---|---|---|---|---|
| 50% | 49.9% | 1.9% | 56.64 x 53.28 um, 16 rows | 0 | 0 | 0 | 0 | 2749.5 um | 21.8 s | clean |
| 60% | 59.9% | 1.6% | 50.40 x 49.95 um, 15 rows | 0 | 0 | 0 | 12 | 2807.3 um | 25.1 s | 12 load violations |
| 70% | 69.4% | 1.8% | 46.56 x 46.62 um, 14 rows | 0 | 0 | 0 | 0 | 2591.6 um | 19.8 s | clean |
| 80% |  |  |  |  |  |  |  |  | 0.5 s to the failure | [ERROR DPL-0036] Detailed placement failed. |
| 85% |  |  |  |  |  |  |  |  | 0.6 s to the failure | [ERROR DPL-0036] Detailed placement failed. |

The highest clean step is 70%.
