# hoist-charge

hoist-charge is a library of dual-rail ECRL (efficient charge-recovery logic) standard cells for the sky130A process, on a 3.33 um row with a 0.48 um site. A Python generator, the package `ecrl`, is the single source of every cell. For each cell and drive it writes an xschem schematic, which is the source for LVS, and a Magic layout. The netlist, GDS, LEF and Verilog views are derived from those two.

An ECRL gate is a pair of cross-coupled pfet_01v8 devices whose sources are the power clock PC, over two nMOS pull-down networks to VGND. The network for the function pulls X_N low and the network for its complement pulls X low, so exactly one rail of the output follows PC up while PC is high. Inputs and outputs are dual-rail pairs, and PC is an ordinary li1 pin that the router connects with a wider non-default rule. The n-wells are tied to VPWR and the substrate to VGND by the tap cell, and logic cells are tapless.

## Cells

| cell | function | inputs | outputs | sites |
|---|---|---|---|---|
| ecrl_buf_1 | X = A | A A_N | X X_N | 9 |
| ecrl_buf_2 | X = A, drive 2 | A A_N | X X_N | 11 |
| ecrl_and2_1 | X = A & B | A A_N B B_N | X X_N | 11 |
| ecrl_ao21_1 | X = (A1 & A2) \| B1 | A1 A1_N A2 A2_N B1 B1_N | X X_N | 13 |
| ecrl_tap | n-well to VPWR, substrate to VGND | | | 1 |

Every logic cell also has PC, VGND, VNB, VPB and VPWR. The SPICE port order is the inputs, PC, VGND, VNB, VPB, VPWR, then the outputs, and every view uses it. The tap's schematic names only VGND and VPWR.

| pin | direction | drawn on | use |
|---|---|---|---|
| A, A_N and the other input rails | input | li1 bar on row 3 or 5 | dual-rail data, valid while PC rises |
| PC | input | li1 on rows 6 and 7 | power clock, routed as a signal with a wider rule |
| X, X_N | output | li1 on rows 6 and 7 | dual-rail result, one rail following PC up |
| VGND | inout | li1 and met1 rail at y = 0 | nfet sources |
| VPWR | inout | li1 and met1 rail at the top edge | well bias through the tap, no device current in a logic cell. It must reach its level before PC rises, and PC must never rise above it, because the latch pfets' PC diffusions sit in the VPWR n-well. |
| VNB | inout | pwell | nfet bodies, tied to VGND by the tap |
| VPB | inout | nwell | pfet bodies, tied to VPWR by the tap |

Every logic cell is characterised at tt_025C_1v80 and ss_100C_1v60 into lib/ecrl__CORNER.lib, and its Verilog model in verilog/ carries delays and timing limits from the tt library. PC is the clock of every logic cell. Its quarter must lie in the working range, 0.7 to 20 ns today (reports/working_range.toml), and each output may drive at most 5 fF times the drive. The definitions behind the tables are in doc/characterisation.rst, and the figures of the cells at both corners are in doc/datasheet.rst.

Every logic cell is drawn by one layout template from its catalogue networks and its sizes (doc/layout.rst). The nfets stand in strips ordered along Euler trails of the pull-down networks, beside a latch block that holds the cross-coupled pfets, and the width in sites follows from the count of columns. Local wiring is li1, with a met1 jumper only where li1 cannot cross, which ecrl_ao21_1 alone needs today. The cells are about twice as wide as the kit's cells of the same function (design review R42), and doc/datasheet.rst gives each area beside the kit cell's.

Every width comes from the sizing study (doc/sizing.rst), which sizes each cell and drive by ngspice and never by ratio. cells/sizes.toml holds its result, each device as a count of equal fingers and a finger width, and reports/sizing.md is the report of the run that wrote it. The remaining cells of the first release (the buffer at drive 4, and2 at drive 2, xor2, mux2, the tie and two fills) are listed in signoff/pending until they are built.

## Row and rules

The rule table, rules/ecrl_sky130.toml, is the one place for every geometric rule of the library. The layout generator, the site LEF and the table below read it. Distances are in um.

<!-- rule table: written by ecrl/readme.py from rules/ecrl_sky130.toml -->

| entry | value | set by |
|---|---|---|
| site | ecrl_site, 0.48 x 3.33 um, CLASS CORE, SYMMETRY Y | The sky130hs row height and site, so that the platform's technology LEF and tracks serve unchanged. |
| cell width | a whole number of 0.48 um sites | The sky130hs row height and site, so that the platform's technology LEF and tracks serve unchanged. |
| rails | VGND at y = 0 and VPWR at y = 3.33, li1 0.17 um and met1 0.48 um wide, joined by mcon on every li1 column | Centred on the row edges with half in each cell. li1 is at its least width (li.1) and met1 is as wide as the sky130hs rails. |
| tracks | li1 x 0.48 from 0.24, y 0.37 from 0.185; met1 x 0.37 from 0.185, y 0.37 from 0.185; met2 x 0.48 from 0.24, y 0.48 from 0.24; met3 x 0.74 from 0.37, y 0.74 from 0.37; met4 x 0.96 from 0.48, y 0.96 from 0.48; met5 x 3.33 from 1.85, y 3.33 from 1.85 | The sky130hs platform's make_tracks.tcl. |
| n-well | from y = 1.6 um to 0.19 um past the top edge, and 0.19 um past each side | The highest ndiff (1.125) plus difftap.9 (0.34) gives 1.465, and 1.60 keeps every pdiff 0.18 inside (difftap.8). The overhang lets abutted bands merge, as in sky130_fd_sc_hd. |
| implants | lower band y = 0.19 to 1.25 um, upper band y = 2.26 to 3.14 um, across the whole cell | Bands span the cell width so that neighbours leave no narrow gap. The 0.19 margin at the row edge and the 1.01 between bands keep nsd.2 and psd.2 (0.38) across flipped rows and at corners. The upper band starts 0.11 above the highest poly contact (licon.9). |
| diffusion | nfets and the substrate tie within y = 0.315 to 1.125 um, pfets and the well tie within y = 2.385 to 3.015 um, 0.135 um from the cell side | The implant bands less the nsd.5a and psd.5a enclosure (0.125), and half of difftap.3 (0.27) from the cell side. |
| pin grid | signal and PC pins on li1, each covering 2 or more crossings of li1 x tracks with met1 y tracks | Two on-grid access points for each pin, as the Request for an ECRL cell library asks. |
| devices | sky130_fd_pr__nfet_01v8 or sky130_fd_pr__nfet_01v8_lvt pull-downs, sky130_fd_pr__pfet_01v8 latch, L = 0.15 um, W from 0.42 to 3.0 um | difftap.2 sets the least gate width. The nfet_01v8 and pfet_01v8 model bins join without gaps from 0.42 um upwards at L = 0.15 um. |
| taps | ecrl_tap placed by OpenROAD's tapcell at a distance of 14.0 um, so that no point of a row lies farther than that from a tap in the same row, and in every gap | The kit's tap rule keeps every row cell within 15 um of a tap of its own well. OpenROAD's tapcell at a distance of 14 um, as in the sky130hs platform's tapcell.tcl, puts taps twice that apart in each row, offset by the distance between neighbouring rows, and the filler adds a tap in every gap. |
| PC rule | PC0 to PC3 0.17 um on met1, 0.28 um on met2, 0.4 um on met3, 0.4 um on met4 | PC0 to PC3 route under a non-default rule. On met1 the width stays between 0.15 and 0.20 um, because a wider wire takes the via pads on the neighbouring 0.37 um tracks and with them the pins' access points (design review R13). Above met1 the wire is wider than the technology's least width, for the current of a whole phase. |

<!-- end of rule table -->

## Building

The machine needs Python 3.11 or newer, Magic, Netgen, xschem, ngspice, Icarus Verilog, OpenSTA (`sta`), OpenROAD with the sky130hs platform of OpenROAD-flow-scripts under `$FLOW_HOME`, GNU make and the sky130A process kit under `$PDK_ROOT`. The klayout Python package, which streams the block, is installed into .venv with pytest. Sign-off needs the `signoff` command (version 1.6c was used). On a fresh machine, one command builds the library and one passes the tests:

```
make library
make test
```

`make library` writes every view under build/ from the committed sizes table, including the characterisation, which takes from under two minutes (ecrl_buf_1) to 23 minutes (ecrl_ao21_1) of one core for each cell and corner. `make test` first prints the inverter calibration table, then runs the sizing study, builds the library, runs the four-phase bench, installs pytest into .venv, places and routes the adder block and checks its pin access and timing, routes it a second time to show that the run repeats, runs its Icarus bench and the project's tests and then `signoff run signoff/ecrl.toml`. Each stage prints its wall time, its core-seconds and its count of ngspice processes. CI runs .ci/run, which installs any missing Debian packages and then runs `make test`.

| target | writes |
|---|---|
| `make calibration` | the table of the 1/0.15 um inverter of "From switch to device" and its three wider variants, each figure beside the lesson's (ecrl/calibration.py) |
| build/sizing/CELL.json | one sizing session's result (ecrl/sizing.py) |
| build/sizes.toml, build/reports/sizing.md | the sizes table and the sizing report of every logic cell |
| `make sizes` | runs the sizing study and copies its table to cells/sizes.toml and its report to reports/sizing.md |
| build/xschem/CELL.sch, .sym | schematic and symbol (ecrl/schematic.py) |
| build/xschem/CELL.spice | netlist by xschem in batch (ecrl/netlist.py) |
| build/mag/CELL.mag | layout (ecrl/layout.py) |
| build/gds/CELL.gds, build/lef/CELL.lef | Magic's gds write and lef write (ecrl/views.tcl) |
| build/lef/ecrl_site.lef | the site (ecrl/lef.py) |
| build/extracted/CELL.spice | the netlist that characterisation and the benches simulate (`signoff extract`) |
| build/working_range/working_range.toml | the working range of PC quarters over every logic cell (ecrl/working_range.py) |
| build/lib/cells/CELL__CORNER.json | one characterisation session's tables (ecrl/characterise.py) |
| build/lib/ecrl__CORNER.lib | the library of one corner (ecrl/liberty.py) |
| `make time-step` | every session again at half of each largest time step, compared with the library's own and copied to reports/time_step.md (ecrl/step_study.py) |
| build/verilog/CELL.v | behavioural model with delays and limits from the tt library (ecrl/verilog.py) |
| `make fourphase` | each logic cell, extracted, against its Verilog model through four quarters at each corner, one target fourphase-CELL-CORNER each (ecrl/fourphase.py) |
| build/block/ecrl_adder4.v | the structural netlist of the pipelined 4-bit adder block, written only when its stage, cell and load checks pass (ecrl/block.py) |
| `make block-sim` | all 512 additions of the adder block through the cells' Verilog models on four PC phases in Icarus (ecrl/block_sim.py) |
| `make block` | the routed adder block in build/block/: the OpenROAD database, DEF and SPEF (flow/block.tcl), the GDS (flow/stream.py), the access points (flow/access_points.py) with their check, the timing and the block report (ecrl/block_report.py) |
| `make block-access` | the check of two on-grid access points for every signal pin (ecrl/pin_access.py) |
| `make block-timing` | OpenSTA on the routed block at both corners and both quarters, with the second opinions (flow/sta.tcl, ecrl/timing.py) |
| `make block-repeat` | the committed step routed a second time and compared with the first (ecrl/repeat.py) |
| `make utilisation` | the utilisation study, copied to reports/utilisation.md (ecrl/utilisation.py) |
| `make block-report` | copies the block report of this commit to reports/block.md |
| `make datasheet` | doc/datasheet.rst, from the runs above and the dc, energy and tap benches (ecrl/datasheet.py) |

`make views` copies the built views over the committed ones in xschem/, mag/, lef/, lib/, verilog/ and reports/. Each committed view says in its first line that the generator wrote it, and sign-off compares each with its rebuilt twin, cells/sizes.toml included.

The model-bin check, `python3 -m ecrl.bins [--process SECTION] FILE...`, reads the bins of every kit fet from the kit's combined models and applies their scale of 1u to each instance's W and L. The netlist step runs it on every netlist that xschem writes, the extraction step on every extracted netlist, and the ngspice runner on every deck, every netlist that the deck includes and every width that a sizing session sets. A device that no bin holds stops the step with its name, model, width and the nearest bin edge (doc/sizing.rst, section Model bins).

## Block

The block of central cells is ecrl_adder4, a dual-rail 4-bit ripple-carry adder on four PC phases, in which every gate is a pipeline stage. ecrl/block.py writes its structural Verilog from the central cells alone. P = A ^ B is ecrl_and2_1 of A_N and B followed by ecrl_ao21_1 with A1 = A, A2 = B_N and B1 the and2 output, G = A & B is ecrl_and2_1, each carry is ecrl_ao21_1 of P, the incoming carry and G, and each sum is P ^ C in the same two cells. A gate at depth k runs on PC(k mod 4). Each logic gate drives one sink, and where a signal has more readers a buffer sized for the load fans it out, so a carry reaches the next carry gate two stages on. Buffers also delay each signal to the stage that uses it, so that every sum bit and CO leave from the last of eleven stages, on PC2.

| port | direction | use |
|---|---|---|
| A[3:0], A_N[3:0], B[3:0], B_N[3:0], CI, CI_N | input | operands, dual rail, valid in PC0's evaluate quarter and null in its hold quarter, each driven by ecrl_buf_2 or stronger |
| S[3:0], S_N[3:0], CO, CO_N | output | sum, dual rail, valid in PC2's hold quarter |
| PC0, PC1, PC2, PC3 | input | power clocks, each a quarter period after the one before |
| VPWR, VGND | supply | rails, pins on the met4 straps |

Each operand feeds three gates across the block, and with its wire to the block's edge it carries up to 7.2 fF in the routed block, over the 5 fF that a drive-1 cell holds. The operands therefore need a drive-2 driver.

The generator reads its netlist back and writes nothing when a check fails. A gate's input pair must come from the stage before it, each PC pin must be on its stage's phase, all outputs must leave from one stage, every logic cell of the library must appear at least once (design review R20), and no output rail may carry more than its cell's max_capacitance by the gate-load estimate (design review R15). The estimate adds the sinks' pin capacitances from the typical Liberty and 2.0 fF of wire for each sink, about twice the mean wire a sink of the routed block. Every buffer with more than one sink is then ecrl_buf_2. `make block-sim` runs all 512 combinations of A, B and CI through the cells' Verilog models in Icarus, one operand set a PC cycle with null inputs in the hold quarter as in a pipeline, and compares every S and CO with A + B + CI.

flow/block.tcl places and routes the block in OpenROAD. It reads the sky130hs technology LEF where it lies, the site LEF and the cells' LEFs. That technology LEF defines no well layers, so flow/wells.tcl first adds nwell and pwell as masterslice layers to the loaded technology. The cells' VNB and VPB pins then keep their well shapes and every LEF reads without a warning. Global connections put VPB on VPWR and VNB on VGND, as the tap joins them in the layout. The flow sizes the core for the stated utilisation (70%) from the netlist's cells, inserts ecrl_tap with tapcell at the distance of the rule table, builds met1 rails with met4 straps, places the cells and fills every gap with the one-site ecrl_tap (design review R4). PC0 to PC3 are ordinary signal nets under the PC rule of the rule table, never buffered and never given a clock tree. Routing uses met1 to met4, two threads and fixed seeds. OpenROAD then extracts the parasitics with the platform's OpenRCX rules and writes them as SPEF. flow/stream.py streams the routed DEF with the cells' own GDS into build/block/ecrl_adder4.gds in KLayout, and signoff's routed check judges the block's DRC in Magic and KLayout and its LVS. The router also prints ten DRT-0349 warnings, one for each LEF58_ENCLOSURE rule of the technology LEF that it skips.

### Pin access

flow/access_points.py, run by `openroad -python`, writes every access point of every signal pin of every placed instance to build/block/access_points.tsv, with its layer, its position and whether it lies on a crossing of a li1 track with a met1 track. The router's log names a pin only when it has no access point at all, so the report comes from the database. The scripting bindings of OpenROAD 26Q2 do not show a point's low and high types, so a point is on-grid by its position. `make block-access` (ecrl/pin_access.py) requires two distinct on-grid access points for every signal pin, the count of the rule table, and lists each pin that misses (design review R3).

### Timing

flow/sta.tcl runs OpenSTA on the routed netlist with the extracted parasitics, once for each corner of the committed Liberty, at the shortest (0.7 ns) and the longest (20 ns) quarter of the working range in reports/working_range.toml. The four PC clocks are a quarter period apart. Each crosses its rise threshold in the middle of its evaluate quarter and its fall threshold a quarter into its recover quarter, and its transition is the PC ramp's slew, 0.3 times the quarter. Every stage-to-stage path therefore runs from one PC rise to the next phase's setup. The operands come from ecrl_buf_2 on PC3, and each output carries one ecrl_buf_1 input captured on PC0. `make block-timing` (ecrl/timing.py) runs the two corners and fails on any setup, max-capacitance or max-transition violation, on an operand over its driver's max_capacitance and on any PC pin with zero slew, and the block report gives the count of each kind (design review R15, R18).

OpenSTA 26Q2 left a net over its max_capacitance out of both its violator list and its violation count, while its report for that net alone showed the violation. The script therefore checks the capacitance and the slew of every net on its own. The same per-net report leaves out the operand ports, so the reader holds each operand's load against its driving cell.

Two second opinions run in the same step, at tt and the shortest quarter. The worst rising stage-to-stage path's slack is worked out again from the Liberty tables, as the quarter less the launching cell's rise delay at the PC slew and the load that OpenSTA reports, less the setup at the PC slew. It must agree within 5 ps. The load of that path's net, as the sinks' pin capacitances from the Liberty and the wire from the SPEF, must agree with OpenSTA's figure within 1%. The faults zero_pc_slew, reversed_phases and late_capture each fail the first.

### Utilisation study

`make utilisation` places and routes the block at 50, 60, 70, 80 and 85%, each step in its own run folder under build/utilisation with two threads, and writes reports/utilisation.md. It gives each step's detailed-route violations, pin-access misses, setup and load violations and wire length. A step whose placement or routing fails is reported with the tool's first error line. The utilisation counts the netlist's cells only, with the taps at the tap distance in their own column and the fills left out (design review R12). A step is clean when all three checks pass, and the Makefile routes the highest clean step.

In the study run of commit 5ae9c76 the block is clean at 50 and 70%. At 60% there are twelve load violations, all on the two rails of one buffer in the delay chain of generate3, u_generate3_d2, whose X_N carries 5.8 fF against 5 fF. They are counted at each corner and quarter, and at the longest quarter each rail's slew is over its max_transition too. At 80 and 85% detailed placement fails (DPL-0036). The block is therefore routed at 70%. The least margin there is 0.065 fF, on the X_N rail of u_generate3_d1 at 4.935 fF against 5 fF.

`make block-repeat` routes the committed step a second time in build/block/repeat and requires the same detailed-route violations, the same wire length of every layer and the same DEF. CI runs it after the block. Runs on one thread and on two threads gave equal databases at 50, 60 and 70% on commit b13ecb1.

### Figures

reports/block.md is the block report of commit 5ae9c76, from which these figures come.

| figure | value |
|---|---|
| netlist cells | 95: 63 ecrl_buf_1, 8 ecrl_buf_2, 12 ecrl_and2_1 and 12 ecrl_ao21_1 |
| taps | 24 at the tap distance and 391 as filler |
| utilisation | 69.4% for the netlist's cells, with 1.8% in taps at the tap distance and 28.8% in filler |
| core | 46.56 x 46.62 um in 14 rows |
| die | 56.16 x 59.94 um |
| wire length | 2591.6 um on met1 to met3 |
| detailed-route violations | 0 |
| signal pins short of two on-grid access points | 0 of 547 |
| timing violations at both corners and both quarters | 0 |
| flow wall time | 21.8 s on two threads |

## Sign-off

The project is signed off by the `signoff` command, configured in signoff/ecrl.toml. The specification's part, signoff/ecrl.limits.toml, is locked and is never edited here. Only a run whose last line is SIGNOFF PASS is signed off. While items of the first release are still open, the last line is SIGNOFF OPEN, and every open item is a row of signoff/pending with its reason. CI prints that list at the end of every run.

The benches that signoff runs are benches/dc.sp (flip point, rest current and the rest of the DC study), benches/energy.sp (energy per cycle from PC) and benches/tap.sp (the tap's leakage and ties), each with a Python reader that prints the figures. The tap's rows on its own figures are in signoff/ecrl.toml. Its tie resistances come from the layout's contacts and li1 and the kit's resistance figures, because the extracted tap has no well or substrate node.

signoff's arcs check simulates each PC edge after one earlier cycle with fast edges and inputs settled long before PC rises, and it takes a cell's energy from its supplies, while an ECRL cell draws all of it from PC. The rise delays and slews, the fall delays of the gates at some points, the PC capacitance of ecrl_and2_1 and the energy therefore differ from the library, which follows quarter-long edges after several cycles of data as the specification asks. These items are rows of signoff/pending whose reason starts with 'tool:' and gives the figures of the check, and the project's second opinions in tests/test_second_opinion.py, tests/test_time_step.py and tests/test_power.py stand in for them.

Two items are not judged for ecrl_tap. The original check compares only cells that hold devices, so the tap is not compared with the kit's cells. The lvs check of a cell leaves the tap's ties to the wells to the routed block, whose LVS compares every transistor's body.

The planted faults are patches in tests/faults/. Each starts by saying that it is a deliberate test bug, and sign-off's faults check applies it to a copy of the project and requires the named check to fail.

| fault | patch | caught by |
|---|---|---|
| the gate of one cross-coupled pfet cut from its output node | tests/faults/pfet_gate_cut.patch | lvs of ecrl_buf_1 |
| W written as 1u under scale=1u in the schematic writer | tests/faults/width_in_metres.patch | the model-bin check of the netlist step, `make build/xschem/ecrl_buf_1.spice` |
| an nfet of ecrl_buf_1 at 0.41 um in cells/sizes.toml | tests/faults/bin_edge.patch | the model-bin check of the netlist step, `make build/xschem/ecrl_buf_1.spice` |
| A1 and B1 swapped in the networks of ecrl_ao21_1, never in its function | tests/faults/ao21_swap.patch | logic of ecrl_ao21_1 |
| A2 and B1 exchanged on the adder block's carry2 gate in the block generator | tests/faults/wrong_carry.patch | the Icarus bench of the block, `make block-sim` |
| the PC clocks of the block's timing run given a zero transition | tests/faults/zero_pc_slew.patch | the slack second opinion, `make block-timing` |
| the PC clocks of the block's timing run in reversed order | tests/faults/reversed_phases.patch | the slack second opinion, `make block-timing` |
| every path of the block's timing run captured one period late | tests/faults/late_capture.patch | the slack second opinion, `make block-timing` |

## Run times

These times were taken in a fresh clone with an empty HOME on an 8-core machine (Intel Xeon at 2.00 GHz). Each stage line is what CI printed in the run of commit f74cee4 under `taskset -c 0,1`, the two-core machine that sets the budgets. The whole `signoff run` includes the eight planted faults.

| stage | wall time | core-seconds | ngspice processes |
|---|---|---|---|
| install | 8 s | | 0 |
| calibration | 7 s | 7 | 1 |
| sizing (four sessions) | 31 s | 58 | 8 |
| views (schematics, netlists, layouts, GDS, LEF, extraction) | 16 s | 16 | 0 |
| characterisation (working range and eight sessions) | 1949 s | 3596 | 24 |
| four-phase bench | 38 s | 74 | 8 |
| block (netlist, placement and routing, extraction, stream, pin access, timing, report) | 22 s | 23 | 0 |
| block-repeat (the committed step routed again and compared) | 17 s | 18 | 0 |
| Icarus bench of the block and project tests | 528 s | 662 | 20 |
| `signoff run signoff/ecrl.toml`, whole | 159 s | 306 | 50 |

| run | cores | wall time | CPU time |
|---|---|---|---|
| `taskset -c 0,1 bash .ci/run` on commit f74cee4 | 2 | 2776 s | 4770 s |

The run passed, with SIGNOFF OPEN as the last line of signoff. On two cores it takes 46 minutes, within the hour that the architecture's budget gives, and 80 of its 120 core-minutes. The block's two stages take 41 core-seconds together, against the 8 core-minutes that the budget gives one block run. The project tests, the four-phase bench and the Icarus run take 736 core-seconds against their 8 core-minutes, a release row of signoff/pending.

The characterisation budget is 30 core-minutes for 24 sessions, 75 core-seconds a session on average. In the same run the sessions took 92 and 88 s (ecrl_buf_1), 118 and 134 s (ecrl_buf_2), 321 and 345 s (ecrl_and2_1) and 1182 and 1154 s (ecrl_ao21_1) of one core at tt and ss, 3434 core-seconds for eight sessions, so the budget is a release row of signoff/pending (design review R22). The sessions of ecrl_ao21_1 start first, and each session runs its delay copies and its searches as two ngspice processes. The sizing budget of 12 core-minutes is met, since the four sessions took 83 core-seconds in all (design review R33).
