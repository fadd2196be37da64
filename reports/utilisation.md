Written by the utilisation study (python3 -m ecrl.utilisation) from the study run of commit b13ecb1, 8 cores, 2 threads a step.

# Utilisation study

ecrl_adder4 is placed and routed by flow/block.tcl at each stated utilisation, every step in a run of its own. The utilisation is the area of the netlist's cells over the core area. Taps placed at the tap distance have their own column, and taps placed as filler are left out. When the flow stops, the row gives the tool's first error line and the wall time up to it.

## Steps

| stated utilisation | utilisation of the netlist's cells | taps at the tap distance | core | detailed-route violations | wire length | flow wall time | result |
|---|---|---|---|---|---|---|---|
| 50% | 49.8% | 1.7% | 47.52 x 49.95 um, 15 rows | 0 | 2366.3 um | 24.8 s | routes clean |
| 60% | 59.9% | 1.8% | 45.60 x 43.29 um, 13 rows | 0 | 2320.0 um | 15.0 s | routes clean |
| 70% | 69.3% | 2.0% | 42.72 x 39.96 um, 12 rows | 0 | 2490.0 um | 19.5 s | routes clean |
| 80% |  |  |  |  |  | 0.4 s to the failure | [ERROR DPL-0036] Detailed placement failed. |
| 85% |  |  |  |  |  | 0.4 s to the failure | [ERROR DPL-0036] Detailed placement failed. |

The highest step that routes clean is 70%.
