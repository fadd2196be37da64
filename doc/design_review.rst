Design review
=============

The design review of the architecture examined the plan before any design work began. It looked for faults in ordinary operation, in limits, errors and mode changes, and in the budgets, and it reported only faults that a concrete case could show. Thirteen findings were made in the first round, eleven of them serious and two minor. A second reading of the plan and the specification added R14 and R15, the first layout writer gave R16, and a review of the layout template, the Liberty energy and the block's own timing check gave R17 to R20. The architecture was changed to fix each of them, and no requirement was eased. The identifiers R1 to R20 are used for these findings throughout the project.

The characterisation of step 2 changed the plan in its details (the Characterisation manual), and one fresh reviewer, given only the requirements, the architecture and that manual, reviewed the change with short ngspice runs of its own on the extracted ecrl_buf_1. It made seven findings, R21 to R27, two of them serious.

Order of work and coverage
--------------------------

The last column of the findings table names the test or run that covers each finding. A test or run is named there only if it exists today. Where the part is not built yet, the step of the order of work that will cover it is named instead (the architecture, section Order of work). The order of work has seven steps.

1. ecrl_buf_1 and ecrl_tap.
2. Liberty and Verilog, with the cell benches.
3. Calibration, the model-bin check and the sizing study, with ecrl_buf_2.
4. ecrl_and2_1 and ecrl_ao21_1.
5. The block of central cells, routed, with the pin-access report and the utilisation.
6. Energy against PC ramp.
7. The remaining cells and the full block.

Steps 1 to 4 are built, and so is step 5 with the cells as they are drawn today: the block of central cells placed, routed and judged by signoff's routed check, its pin-access report, its timing with extracted parasitics and the utilisation study. The dense cells of the architecture's width table come next, and the utilisation study runs again on them. ecrl_buf_1, ecrl_buf_2, ecrl_and2_1, ecrl_ao21_1 and ecrl_tap are generated through the xschem schematic, the Magic layout, GDS and LEF, every logic cell is drawn by one layout template, sized by the sizing study and characterised at both corners into Liberty and Verilog models, and the cells are judged in CI by the sign-off command ``signoff run signoff/ecrl.toml``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 14 32 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - **R1**

       The residual breaks the fall arc and makes setup depend on history
     - A recovering rail stops at its residual. For the buffer at tt the residual is 0.63 V with 5 ns quarters, 0.73 V with 1 ns and 0.90 V with 0.2 ns. For the and2 it reaches 1.08 V at 0.2 ns, and at ss it lies between 0.57 and 0.88 V. The 20% slew point (0.36 V at tt) is never reached, and at 0.2 ns quarters the 50% point is passed only after PC has fallen, so no fall table point can be measured. The and2 at 5 ns quarters gives a setup near -0.35 ns from a power-up start but -2.7 ns after toggling cycles, because the wrong rail starts its rise at its residual of 0.587 V. At 1 ns quarters at ss the right rail ends the rise at 1.225 V, so no arrival meets a rule of 90% by the end of the rise.
     - Serious
     - A working range of PC quarters is defined, in which the residual stays under the stated low level and the rising rail reaches 90% of vdd by the middle of the hold quarter at both corners. A residual bench finds it, the datasheet states it and the Liberty index stays inside it. The fall thresholds lie above the worst residual. Every edge is measured after two toggling cycles, and the worse previous value is taken. Setup is set by a 10% delay push-out and by a wrong-rail rise of at most 10% of vdd above its start.
     - Covered for ecrl_buf_1 and ecrl_buf_2. The study ``python3 -m ecrl.working_range`` sets the working range (0.5 to 20 ns quarters at both corners), reports/working_range.toml holds it and the Liberty index lies at its ends and middle. The fall thresholds are 75% for delays and 60 to 90% for slews, and every fall table point measures at both corners, including ss at the 0.5 ns quarter, where signoff's arcs check passes cell_fall. tests/test_second_opinion.py keeps the power-up setup case and shows that the steady-state setup is not smaller (13.7 ps against -109.7 ps at tt and 0.5 ns quarters, under the setup rule of R21). signoff's arcs check differs from the rise tables because it starts from settled inputs, which is a 'tool:' row of signoff/pending. With the gates the working range starts at 0.7 ns. In the CI run of commit af2bcfd, ecrl_and2_1 as extracted gives finite cell_fall, fall_transition and setup at ss and 0.7 ns quarters, and tests/test_characterise.py: test_and2_at_ss_and_the_shortest_quarter_has_finite_fall_arcs_and_setup checks them. signoff's arcs check passes its X_N fall delay and slew and its X fall slew there, and finds its X fall delay 8.9% over its own at 1.122 ns and 0.5 fF, a 'tool:' row of the same difference of stimulus. signoff does not simulate the constraints of cells that carry vectors, and the setup second opinion of tests/test_second_opinion.py runs on ecrl_buf_1 only.
   * - **R2**

       The Liberty function loses the output during the hold quarter
     - Consider ecrl_and2_1 at depth k. During its hold quarter the previous stage recovers, so every input rail is null, and stage k+1 reads X in that quarter. The transistors and the Verilog hold X high, but the Liberty function ``A&B&PC`` gives 0. Signoff's logic check never sees this case, because the legal pairs exclude null inputs.
     - Serious
     - The Verilog model holds its value while PC is high and the inputs are null. A four-phase bench of the project's own compares every extracted logic cell with its Verilog model through all four quarters at both corners. A latch or statetable form of Liberty, judged with signoff vectors, is tried and adopted if signoff and OpenSTA accept it. Otherwise the function form stays and the difference is documented.
     - Covered for every logic cell. ``make fourphase`` runs ecrl/fourphase.py for every logic cell at both corners and at the shortest and longest quarter of the working range, and X stays 1 in the transistors and the Verilog at every hold reading after a 1. The Liberty now uses the statetable form, and signoff's logic check passes it with four-quarter vectors, where the function form failed at the hold step (doc/liberty_forms.rst). The end of the evaluate quarter is printed but not judged, and tests/test_fourphase.py keeps the 1 ns case there as a listed miss. tests/test_fourphase.py: test_review_r2_and2_holds_a_one_through_null_inputs runs the case on the extracted ecrl_and2_1 at tt, where X stays 1 in the transistors and the Verilog. Both gates pass the four-phase bench at both corners with every valid input vector.
   * - **R3**

       The router writes no per-pin access report
     - OpenROAD's pin_access and detailed_route log only totals, and they name a pin only when it has no access point at all (DRT-0073). Input A of ecrl_buf_1, drawn as a li1 pad covering one met1 track, gets one on-grid access point, and a script reading the log passes it.
     - Serious
     - After pin_access, flow/access_points.py (run by ``openroad -python``) writes every access point of every signal pin, with its low and high types, to a report. ecrl/pin_access.py requires two distinct points whose types are both on-grid.
     - Covered, with on-grid judged by position because the point types are opaque in OpenROAD 26Q2. CI's block stage runs ``make block-access`` on the routed block, and in the block run of commit 5ae9c76 all 547 signal pins have two or more on-grid points. tests/test_pin_access.py places and routes three ecrl_buf_1 with flow/block.tcl, with pin A drawn as a li1 pad covering one met1 track (listed with one point, fails) and covering two (passes), and holds the reader to missing, empty and garbled reports. test_hand_count_of_one_pin_in_the_built_block counts the crossings inside X_N of u_a0_d0 from its LEF shape and the tracks. R46 is a weakness of the report that is not fixed.
   * - **R4**

       The central block cannot be clean without fill
     - At 50 to 85% utilisation the placer leaves gaps of one site or more. A gap of 0.48 or 0.96 um between n-well bands breaks the 1.27 um n-well spacing rule. A wider gap leaves a well island with no tap, so LVS sees a floating VPB. The fill cells are not central cells and are drawn last.
     - Serious
     - ecrl_tap is one site wide and fills every gap of the central block. ecrl_fill_1 and ecrl_fill_2 replace it as filler once they are drawn.
     - Covered. CI's block stage routes ecrl_adder4 at 50% utilisation and fills every gap with ecrl_tap, 720 filler taps beside 25 at the tap distance in the CI run of commit 7af607f (reports/block.md). signoff's routed check of that run found no violation in Magic's full rules or in KLayout's deck and matched all 370 devices in LVS, every pfet body on the one net of VPWR and every nfet body on VGND.
   * - **R5**

       xschem's batch netlist of a top schematic has no .subckt
     - Netlisting a cell schematic in batch with xschem's default of top_is_subckt 0 writes the .subckt line commented out and no .ends. Signoff extract and lvs then find no subcircuit ecrl_buf_1.
     - Serious
     - Batch netlisting runs with ``--tcl 'set top_is_subckt 1; set undo_type memory'``, and the generator places the pins in the stated port order.
     - Covered today. The test tests/test_schematic.py checks that build/xschem/ecrl_buf_1.spice starts with ``.subckt ecrl_buf_1 A A_N PC VGND VNB VPB VPWR X X_N`` and ends with .ends. Signoff's lvs check matches the netlist in CI.
   * - **R6**

       The planted ao21 swap cannot fail logic
     - If the Liberty function and the Verilog were derived from the pull-down networks, a swap of A1 and B1 in the catalogue would change the transistors, the Liberty and the Verilog together. At A1 = 1, A2 = 0, B1 = 0 all three give 1 and logic passes. Only the rebuilt check fails, which catches the fault for the wrong reason.
     - Serious
     - Each cell's function is a separate expression in the catalogue, and the Liberty and the Verilog are derived from it. The fault patches the networks only. The generator does not check the networks against the expression, since that is signoff's logic check.
     - Covered. The catalogue in ecrl/catalogue.py keeps each cell's function expression apart from its pull-down networks, and tests/faults/ao21_swap.patch swaps A1 and B1 in the networks of ecrl_ao21_1 only. In the CI run of commit af2bcfd signoff's faults check shows the entry caught by logic of ecrl_ao21_1, first at the step with A1 = 1, A2 = 0 and B1 = 0, where X rises to 1.8 V and the model says 0.
   * - **R7**

       The bin check cannot see the W=1u fault, and a width just below a bin edge rarely leaves the bins
     - The W=1u patch changes only the schematic, while the benches run on extracted netlists whose widths come from the layout. The bin check therefore passes, and either lvs fails instead, which is the wrong catch, or the build crashes, which is no catch. With L = 0.15 um the nfet and pfet bins join without gaps from 0.42 um upwards, so a width of 0.99 or 0.54 um lands in the next bin down and simulates. ngspice exits with status 1 rather than 0 and prints the model error on stderr only.
     - Serious
     - The bin check runs in the netlist step on every xschem netlist and applies scale=1u. The W=1u fault is a command fault whose build stops at the netlist step. The bin-edge fault puts 0.41 um on a device that sits at the lowest edge, in the committed sizes table. The log reader reads stderr and the log and fails on a non-zero exit.
     - Covered. ecrl/bins.py reads the bins from the kit's models and runs in the netlist step, the extraction step and the ngspice runner (the Sizing manual, section Model bins). signoff's faults check plants tests/faults/width_in_metres.patch and tests/faults/bin_edge.patch, and in each ``make build/xschem/ecrl_buf_1.spice`` stops with the 0.42 um edge in its message. tests/test_bins.py passes 0.42 and 0.54 um and refuses 0.41 um, W=1u and W 0.82 um over two fingers, and fails on a garbled or missing model file. tests/test_spice.py judges stored real ngspice output of the two probe decks and of a failed measurement.
   * - **R8**

       ``[[rebuilt]]`` compares generated files with themselves
     - The generator wrote the committed sizes, schematics and layouts in place, so the rebuild in CI overwrote them and ``[[rebuilt]]`` compared each file with itself. A stale committed .mag passed, and a patched sizes table was rewritten before any check ran.
     - Serious
     - Every step writes under build/, and ``make views`` copies the built files over the committed copies. ``[[rebuilt]]`` pairs each committed view with its built twin. Views are made from the committed sizes table.
     - Covered today by signoff's rebuilt check in CI. In a scratch copy of commit 4f75af6, the first coordinate of mag/ecrl_buf_1.mag was moved by 0.01 um and ``signoff run --only rebuilt`` failed on that file alone.
   * - **R9**

       CI does not fit in 60 minutes on a two-core machine
     - The stage budgets added up to 55 of the 60 minutes on 8 cores before installs, extraction and tests, and a utilisation ladder in CI added 20 to 25 minutes. On 2 cores characterisation alone took 60 minutes (120 core-minutes), and the total came to about 115 minutes.
     - Serious
     - Budgets are stated in core-minutes, with the two-core machine as the binding case. Each cell and corner gets one ngspice process. The utilisation ladder is a study with a committed report, and CI routes the committed step alone. CI prints each stage's wall time and ngspice process count.
     - Covered in part. CI prints each stage's wall time, core-seconds and ngspice process count, and the README's section Run times records .ci/run on commit 7af607f under ``taskset -c 0,1``, with the block routed, in 2772 s and 79 core-minutes, within the hour of the two-core machine. The characterisation stage is over its own budget (R22). The run of the whole flow with every cell, every stage within its budget, can only be judged once the flow is complete in step 7.
   * - **R10**

       Setup and hold searches run thousands of ngspice processes
     - With 30 input pins, setup and hold, a 2 by 2 grid and two corners there are 480 searches. At 8 transients each and about 3 s a process, most of it model loading, they take 192 core-minutes.
     - Serious
     - One process per cell and corner steps through the grid with alterparam and reset. Searches drive staggered copies of the cell, so that a search ends in 2 or 3 transients. The constraint grid is stated.
     - Covered for ecrl_buf_1. ecrl/characterise.py runs one ngspice session for each cell and corner, loads the models once, and steps through the grid by altering its sources, with five staggered copies per search and four transients per quarter. CI's characterisation stage prints its process count and core-seconds (README, section Run times). A session takes between 99 and 154 s of one core (README, section Run times), against the 75 core-seconds a session that the budget allows on average, so the budget is a release row of signoff/pending (R22). tests/test_second_opinion.py finds the setup of A at the shortest quarter again by plain bisection and agrees within the search step. The same check on ecrl_and2_1 comes in step 4.
   * - **R11**

       A 0.01 um width scan does not fit the sizing budget
     - One differential sweep pair took 9 s including model loading. Scanning the series network of and2_1 from 0.42 to 1.26 um in steps of that size takes 84 candidates, which is 5.6 to 18 minutes for one network.
     - Serious
     - Widths are found by bisection to the same step over a range extended to 3 um, which needs 9 candidates. A sweep runs at 20 mV and then at 2 mV near the jump, in one direction per network. Energy is simulated only for the chosen width and the next, and the candidate count is capped.
     - Covered for ecrl_buf_1 and ecrl_buf_2. ecrl/sizing.py bisects over drawable widths, sweeps at 20 mV and then 2 mV in one direction per network, simulates energy for the chosen width and the next wider, and stops after 120 simulations. reports/sizing.md lists every candidate and each session's time. CI's sizing stage sizes every logic cell again, and signoff's rebuilt check requires its table to equal cells/sizes.toml. tests/test_sizing.py finds a known edge by bisection from both sides.
   * - **R12**

       The utilisation cross-check reads 100% after fill
     - With a one-site filler every free site is covered, so cell area over core area is 1.00 at every step. That is twice OpenROAD's figure at 50%.
     - Minor
     - The figure sums the netlist's cells only, leaves out the fills and reports the tap share on its own line.
     - Covered. The block report (reports/block.md) and the utilisation study (reports/utilisation.md, from the study run of commit 5ae9c76) count the netlist's cells only and give the taps placed at the tap distance on their own, and the block report gives the filler on a line of its own. tests/test_block_report.py: test_utilisation_counts_the_netlist_cells_only holds one ecrl_buf_1, one tap and ten fills in a core of 20 sites and one row, and requires 45%, 5% and 50%, the figures of a hand count. tests/test_utilisation.py: test_clean_step_reads_the_block_figures reads the same case as a step of the study.
   * - **R13**

       A wide PC rule on met1 takes neighbouring access points
     - The met1 tracks are 0.37 um apart, with 0.14 um spacing and a 0.23 um mcon pad (0.26 um for the met1 to met2 via). A 0.28 um PC wire leaves 0.115 um to a pad on the next track, so three of the seven usable tracks lose their vias along it.
     - Minor
     - The PC rule keeps its met1 width between 0.15 and 0.20 um and widens on met2 and above. The busiest phase peaks near 0.57 mA even at 0.2 ns quarters, which is under the 0.85 mA limit of a 0.14 um wire.
     - Covered in part. The rule table gives the PC rule (0.17 um on met1, 0.28 um on met2, 0.40 um on met3 and met4), and tests/test_rules.py: test_pc_rule_met1_width_bounds refuses a met1 width of 0.149 or 0.201 um and takes 0.15 and 0.20 um. CI's block stage routes ecrl_adder4 with this rule on PC0 to PC3 with zero detailed-route violations, and in the block run of commit 5ae9c76 at 70% no signal pin has fewer than two on-grid access points (reports/block.md).

   * - **R14**

       Liberty energy counts the load twice
     - The probe and2 at tt with 5 ns quarters and 5 fF on each rail draws 9.4 fJ from PC per cycle, which already includes charging the load and the charge returned to PC. A timing tool adds C times vdd squared (16.2 fJ) for the rail that rises and falls, so it would report at least 25.6 fJ.
     - Serious
     - internal_power holds the PC energy per cycle less the load term that the tool adds, and it may be negative.
     - Covered for ecrl_buf_1 and ecrl_buf_2. tests/test_power.py runs flow/power.tcl in OpenSTA for each logic cell driving 5 fF times its drive with 5 ns quarters and compares the reported power over one period with the energy bench at both corners, and a copy of the Liberty with halved internal power fails it, but for ecrl_ao21_1 at ss, a listed miss.
   * - **R15**

       Nothing limits a cell's load to the one its working range holds for
     - The working range holds for 5 fF times the drive. A select rail of the carry-select adder feeds about six gates, near 10 fF with wire, and a drive 1 cell on it misses the swing and the residual at the shortest quarter while routing, DRC, LVS and a path-only OpenSTA run all pass.
     - Serious
     - max_capacitance of 5 fF times the drive on X and X_N, drives picked from the fanout, and the project's OpenSTA run on the routed block fails on any capacitance, slew or setup violation.
     - Covered. The Liberty states max_capacitance on X and X_N of 0.005 pF for ecrl_buf_1 and 0.01 pF for ecrl_buf_2. The block generator, ecrl/block.py, refuses an adder netlist in which any output rail's gate-load estimate, the sinks' pin capacitance from the typical Liberty and 2.0 fF of wire for each sink, exceeds its cell's max_capacitance, and tests/test_block.py holds a case just under and just past the limit and a hand count of one rail. CI's block stage runs ``make block-timing``, OpenSTA on the routed block with the extracted parasitics at both corners and both ends of the working range, which fails on any max-capacitance violation, and the block run of commit 5ae9c76 has none. The same step holds the load of one net, the sinks' pin capacitance from the Liberty and the wire from the SPEF, against OpenSTA's figure within 1% (2.859 fF for carry1_d3 at tt, 0.924 fF of gates and 1.935 fF of wire), and tests/test_timing.py: test_net_load_agrees_with_a_hand_count does the same by hand for carry2_d3 of the block of commit b04ff85. R43 is the load violation that the first run found.
   * - **R16**

       The layout generator draws only one cell
     - The first layout writer places ecrl_buf_1 from coordinates written for it and refuses any other network, so ecrl_and2_1 and every drive 2 cell raise LayoutError.
     - Serious
     - One template for every logic cell, built from the networks, with Euler-path order, shared diffusion and equal fingers.
     - Covered. ecrl/layout.py draws ecrl_buf_1, ecrl_buf_2, ecrl_and2_1 and ecrl_ao21_1 with one template from their networks and sizes (the Layout manual), and the buffer-only writer is gone. All four pass signoff's drc, lvs, lef, abutment and original checks in CI. tests/test_layout.py: test_and2_has_several_euler_paths_and_draws_one_without_a_break, test_network_with_four_odd_nets_breaks_the_diffusion_once, test_device_of_three_fingers_is_one_gate_group_with_one_contact and test_network_the_template_cannot_draw_fails_clearly. The networks of those tests that the catalogue does not hold were also drawn and run through Magic's full DRC on commit dcd6892, with no error but the tap distance rules of a tapless cell.
   * - **R17**

       Sizing picks widths that the template cannot draw
     - Pfets from 0.64 to 0.83 um cannot be drawn as one finger or as two of at least 0.42 um, and two fingers do not carry the current of one device of their total width.
     - Serious
     - Candidates are drawable widths only, each simulated as its fingers, and the layout writer stops with a named error on a width it cannot split.
     - Covered. The sizing study's candidates are drawable widths, simulated as their fingers in parallel, and ecrl_buf_2 came out at two pfet fingers of 0.43 um a side (reports/sizing.md). The sizes table, the schematic and the layout carry the finger count and width. tests/test_layout.py refuses 2 x 0.41 um, a pfet finger of 0.64 um and a pfet of 0.82 um by cell, device and width (test_width_it_cannot_draw_is_refused_by_name). The extracted gates' flip points agreed with the sizing study within 0.4 mV for every pair and vector on commit 48c900f, a comparison run once outside the tests.
   * - **R18**

       The block's timing check has an empty slew check and no second opinion on setup
     - With no max_transition in the Liberty, 50 fF loads and a 1 ns PC edge give no slew violator, and ideal PC clocks give a delay and slew of 13 ps.
     - Serious
     - max_transition on X and X_N, the check at both ends of the working range with the PC ramp as clock transition, and a failure on any PC pin with zero slew.
     - Covered. The Liberty states max_transition on X and X_N at the slew that 5 fF gives at the longest quarter, and on PC at the PC transition of that quarter. ``make block-timing`` sets the PC ramp's slew as the clock transition at the shortest and the longest quarter, reads the slew at every launching PC pin from the path report and fails on a zero one. It works out the worst rising stage-to-stage slack again from the Liberty tables and requires agreement within 5 ps (0.3345 ns against 0.3346 ns in the block run of commit 5ae9c76). The faults zero_pc_slew, reversed_phases and late_capture of signoff/ecrl.toml each fail that comparison, by 107 ps, 1.4 ns and 2.8 ns on the block of commit b04ff85. tests/test_timing.py: test_slack_from_the_liberty_agrees_with_a_hand_count and test_a_zero_pc_slew_counts.
   * - **R19**

       A halved energy integral passes every planned check
     - A bug that halves the energy per cycle halves the device-dissipation sum over the same window too, and the Liberty and OpenSTA agree with the halved figure.
     - Serious
     - The second opinion is ngspice's own integral of PC power over ten toggling cycles, divided by ten in the deck, and the report_power test uses a global activity and fails on zero.
     - Covered for ecrl_buf_1. benches/energy.sp prints the ten-cycle figure beside the reader's, and the reader fails beyond 5%. tests/test_energy.py halves a copy of the reader, which must fail that comparison. tests/test_power.py covers the OpenSTA side.
   * - **R20**

       Drive by fanout may leave a cell out of the block
     - With 0.84 um select nfets the mux select rail carries about 8.4 fF, so ecrl_buf_4 is never chosen, and signoff's routed check needs every row cell in the block.
     - Minor
     - The block generator uses every row cell at least once by rule and still checks every net against max_capacitance.
     - Covered for the central cells. No load of the adder needs ecrl_buf_2, so the block generator puts it by rule on the buffer with the greatest load. tests/test_block.py: test_netlist_cells_are_the_librarys_logic_cells compares the netlist's cells with the library's list, and test_netlist_without_a_library_cell_is_refused refuses a copy without one. In the CI run of commit 7af607f signoff's routed check found every row cell of the library in the routed block as now drawn. Step 7 covers the remaining cells.

   * - **R21**

       The setup rule gives a false limit on repeated data
     - When the previous value repeats, the rising rail starts at its residual and the latch rebuilds the old value even without the input. Ten percent of that history's own delay is 9 ps at ss with 0.5 ns quarters, so every arrival later than 425 ps before the PC rise failed although the output was right, and pass and fail were not even monotonic at tt. The worse history then set setups of 400 to 425 ps at ss and 275 to 300 ps at tt, and a stage-to-stage path at 0.5 ns would show a slack of -237 ps at ss.
     - Serious
     - The push-out is judged against the rise delay that the library states at that quarter and load, the worse history's, and the wrong-rail rule is kept for both histories.
     - ecrl/characterise.py (``stated_delay``). The datasheet's setup table shows the new limits at both corners. tests/test_characterise.py checks the push-out rule just inside and past 10% and that the reference is the larger of the copy's own delay and the library's, in both orders.
   * - **R22**

       The characterisation does not fit its budget
     - Every search's copies share one transient, and the staggered edges of all copies set the common time step, so a transient's cost grows faster than its copy count (the reviewer timed 69 s of CPU for 128 copies against 0.56 s for 8). A buffer session took about 170 core-seconds, and cells with two or three input pairs would take far longer, against 75 a session on average.
     - Serious
     - Not met. Four copies a search, with later passes only inside the bracket, shared reference copies, the KLU solver and moved edges drawn by behavioural sources without breakpoints brought an ecrl_buf_1 session to 74 s. Saving only the written vectors cut the sessions by 6 to 18% more. In the CI run of commit 5eb8583 on eight cores the sessions took 71 and 74 s (ecrl_buf_1), 99 and 105 s (ecrl_buf_2), 225 and 253 s (ecrl_and2_1) and 1250 and 1312 s (ecrl_ao21_1), 3389 core-seconds against 1800 for the whole stage of 24 sessions. The constraint searches hold 80% of the copies of ecrl_ao21_1, and its three B1 searches 60% of its searches. The budget stays a release row of signoff/pending.
     - CI's characterisation stage prints core-seconds (README, section Run times). release:budget:characterisation in signoff/pending.
   * - **R23**

       The statetable missed a PC rise over null inputs
     - After a valid cycle with A = 1, three cycles of null inputs give X = 1.79 V at tt at every mid-hold, since the residual repeats the last value, while a statetable that clears its nodes while PC is low gives 0.
     - Minor
     - IQ and IQN keep their value while PC is low, and X is IQ&PC, as the Verilog model already does. Power-up before the first valid cycle stays undefined.
     - signoff's liberty and logic checks with the four-quarter vectors. tests/test_liberty.py checks the table's rows.
   * - **R24**

       At ss the rise delay threshold lies below the residual that the working range allows
     - 50% of 1.6 V is 0.80 V, and the working range accepts residuals up to 0.90 V. ecrl_buf_1 at ss and 0.5 ns starts its repeated rise at 0.771 V, and at 6.4 fF at 0.809 V, where the delay became a dip and a second crossing.
     - Minor
     - The rise delay and the lower slew point are taken at the last rising crossing before the rail reaches 90%, so a dip is not read as the edge. The thresholds stay, and the toggled history, which starts near 0 V, sets the rise tables.
     - ecrl/characterise.py (``edges``). No case at 6.4 fF is run yet, and the margin is listed in the closing items of the characterisation.
   * - **R25**

       max_transition as stated can never fire
     - At 20 ns a heavier load shortens the 60 to 90% slew (5.65 ns at 5 fF, 3.17 ns at 50 fF), and at 0.5 ns and ss a 10 fF load misses the swing with a slew of only 254 ps, so only max_capacitance catches either case.
     - Minor
     - No change to the library. max_capacitance is the binding load limit, and the block's timing check (step 5) judges slew against the table's slew at max_capacitance for the quarter it times.
     - Not built yet. Step 5 covers it with ecrl_buf_1 at 10 fF at 0.5 ns and ss, which both checks must flag.
   * - **R26**

       The PC capacitance is not a PC driver's load
     - The charge PC gives over its rise, less the load, is 4.65 fF at 0.5 ns and 7.25 fF at 20 ns, and a driver feeding ecrl_buf_1 at 5 fF supplies 9.73 fF of charge at 20 ns.
     - Minor
     - The datasheet gives the charge PC delivers over its rise and the hold quarter, load included, at every point of the index. The Liberty keeps one pin capacitance at the lightest load, which signoff's arcs check accepts.
     - doc/datasheet.rst, section Timing. No test of ten cells on one PC source is run yet.
   * - **R27**

       The setup less 30% second opinion is undefined near zero setup
     - Toggled setups at tt lie between -16 and 0 ps at 3.16 ns and between -100 and 0 ps at 20 ns, so 30% of them is under the search step, and for a negative setup 30% less is an earlier arrival, which passes.
     - Minor
     - The 30% check is taken at the grid point whose setup is the largest share of its quarter, at either corner (ss and 0.5 ns today, 63.5 ps against a 2.9 ps step), and it fails with a message when no setup is positive.
     - tests/test_second_opinion.py: test_largest_setup_is_where_the_margin_runs, test_30_percent_of_the_largest_setup_lies_outside_the_search_step and test_setup_30_percent_later_fails.

Cases from a second reading of the plan
---------------------------------------

A second reading of the plan and the specification, with nothing simulated, gave two cases, R28 and R29. Each was run in its shortest form before it was entered.

.. list-table::
   :header-rows: 1
   :widths: 14 32 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - **R28**

       Liberty energy would count the load twice
     - If internal_power held the energy drawn from PC per cycle, which already charges and recovers the load, the timing tool would add C vdd^2 for each rail transition on top. For the probe and2 at 5 ns quarters and 5 fF that reports 25.6 fJ or more against the 9.4 fJ drawn.
     - Serious
     - Already in the plan and built. internal_power holds the PC energy per cycle less the load's C vdd^2, and may be negative.
     - tests/test_power.py runs OpenSTA's report_power on every logic cell at 5 fF times its drive at both corners and requires it to agree with the energy bench, and a copy of the library with the internal power halved must fail that comparison. For ecrl_ao21_1 at ss the halved copy passes, a listed miss, because its internal power at 5 fF is -0.61 fJ.
   * - **R29**

       Nothing limits a cell's load to the one its working range holds
     - The working range holds at 5 fF times the drive. At twice that load and the shortest quarter of 0.5 ns, the extracted ecrl_buf_1 leaves a residual of 1.047 V at tt and 1.043 V at ss, over the 0.9 V low level, and its rising rail reaches only 1.083 V by mid-hold at ss, under the 1.44 V high level. At 5 fF the same study gives 0.889 V, 0.885 V and 1.465 V.
     - Serious
     - max_capacitance on X and X_N is 5 fF times the drive in both libraries. The block's OpenSTA run with routed parasitics must fail on any max-capacitance violation, which comes with the block.
     - tests/test_loads.py runs the working-range study on ecrl_buf_1 at the shortest quarter with the Liberty's max_capacitance, which must pass, and with twice it, which must fail. ``make block-timing`` checks the routed block's loads with its extracted parasitics in CI (R15).

Review of the sizing study
--------------------------

The sizing study of step 3 changed the plan in its details (the Sizing manual), and one fresh reviewer, given only the requirements, the architecture and that manual, reviewed it with short ngspice runs of its own. For cells not in the catalogue yet it added catalogue entries in memory and called the project's sizing code. It made eight findings, R30 to R37, three of them serious.

.. list-table::
   :header-rows: 1
   :widths: 14 32 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - **R30**

       The swing row cannot size ecrl_and2_2
     - The drive row gives a latch of 2 x 0.44 um, and the swing row then widened only the latch while both pull-downs sat at 0.42 um. Every latch from 2 x 0.44 to 5 x 0.6 um failed the 1.44 V target at ss and 0.5 ns (1.366 V at 2 x 0.44 um, 0.188 V at 5 x 0.6 um), because the series stack can no longer flip a wider latch, while a pull_x_n of 0.6 um gave 1.503 V.
     - Serious
     - The flip search runs before the swing search, and the swing row widens the pull-down network that takes the other rail low, from its flip width, while the latch keeps the drive row's width. Each rail's swing is judged on the network that lets it rise. Up to five rounds are allowed.
     - tests/test_sizing.py: test_swing_widens_the_pull_down_and_keeps_the_latch and test_drive_two_keeps_its_latch_where_a_latch_swing_search_would_fail, on a stand-in session whose swing falls as the latch widens. ecrl_and2_2 itself is sized in step 7.
   * - **R31**

       The bin-check message rounds away the fault
     - ngspice and the check both refuse 0.41999997 um, and the message read "0.42 um wide ... the nearest bin edge is 0.42 um".
     - Minor
     - Widths and edges print with eight digits.
     - tests/test_bins.py: test_width_a_hair_under_the_edge_prints_apart_from_it.
   * - **R32**

       The calibration does not reproduce the lesson's figures
     - At the project's tt corner of 25 C, VM is 0.8364 V against 0.837 V and the current at 0.9 V is 18.89 uA against 19.2 uA. At 27 C, the lesson's condition, every figure matches the lesson to its last digit. A 1.6% offset would hide a model or option error of that size.
     - Serious
     - The calibration runs at the lesson's condition, the tt models at 1.8 V and 27 C.
     - ``make calibration``, the first stage of CI, prints the table. tests/test_calibration.py runs the bench and requires VM within 1 mV of 0.837 V.
   * - **R33**

       The sizing stage would overrun its budget with the gates
     - The sessions that the reviewer timed took 35.8 s (ecrl_buf_1), 71.2 s (ecrl_buf_2), 76.2 s (ecrl_buf_4), 37.0 s (ecrl_and2_1) and 90.7 s (ecrl_ao21_1), the last three without the DC study. One full 2 mV study sweep of the ao21_1 session circuit cost 50.6 core-s, because every copy of the cell sits in one circuit, so its six study sweeps come to about 304 core-s, and by the reviewer's estimate five sessions come to about 660 of the 720 core-s.
     - Serious
     - The study reads the flip sweeps, at 20 mV with 2 mV within 40 mV of each jump. Each process holds one copy of the cell, set up for each analysis by alter, so no analysis solves a copy that it does not read. Copies are not placed side by side, because a failed gmin step falls back to source stepping for the whole circuit, and one copy of ecrl_and2_1 then followed the other's jump. The sessions of commit 48c900f took 17.2 s (ecrl_buf_1), 24.1 s (ecrl_buf_2), 21.3 s (ecrl_and2_1) and 24.9 s (ecrl_ao21_1), 14 to 19 s of each in loading the models, and the four in a row took 94.6 s of processor time against the 720 core-seconds of the stage.
     - reports/sizing.md gives each session's time and loading time. tests/test_sizing.py: test_the_session_deck_holds_one_copy.
   * - **R34**

       The sizing netlist is optimistic for swing and energy
     - The sizing netlist has no wiring. For ecrl_buf_1 its energy per cycle at tt is 8.44 fJ (reports/sizing.md) against 10.95 fJ for the extracted cell (doc/datasheet.rst), and its swing at ss is higher than the extracted cell's (1.522 V against 1.465 V on the X rail in the reviewer's run). ecrl_and2_1 passes the swing row with 25 mV to spare on its sizing netlist.
     - Minor
     - Not fixed yet. The layout template of step 4 gives per-rail wiring estimates that the sizing netlist can carry. The energy row of the specification is judged on the extracted cells by signoff's spec check.
     - tests/test_sizing.py: test_energy_agrees_with_the_extracted_cell, a listed miss.
   * - **R35**

       The flip study steers the other pairs with one vector only
     - For ecrl_ao21_1 at 0.42 um the B1 pair is swept with A1 = A2 = 0. With A1 = 1 and A2 = 0 the flip-down point moves from -0.4888 V to -0.5048 V.
     - Minor
     - Each pair is swept under every vector of the other pairs under which X follows it, and the worst flip point is kept. The study reports every pair under every vector. For ecrl_ao21_1 at 0.42 um, B1 flips down at -0.4890 V with A1 = A2 = 0 and at -0.5050 V with A1 = 1, A2 = 0, and an independent 2 mV sweep gives -0.4888 V and -0.5048 V.
     - tests/test_sizing.py: test_the_worse_of_two_steering_vectors_is_kept in both orders, test_a_missing_steering_vector_fails and test_a_cell_of_two_pairs_is_sized_by_its_worse_pair on stand-in sessions, and test_ao21_sweeps_b1_under_every_vector_that_steers_it on the sizing result. The dc bench of signoff does the same, in tests/test_dc.py: test_gates_are_swept_under_every_vector_that_leaves_x_to_the_pair and test_gate_takes_the_worst_vector_of_a_pair.
   * - **R36**

       The working range does not measure the gates
     - The working-range study refuses a cell whose function is not X = A. On its sizing netlist ecrl_and2_1 recovers to 0.9004 V at tt and 0.5 ns, just over the 0.9 V low level.
     - Minor
     - The study drives every logic cell, each pair toggled under every vector of the other pairs that leaves X to it.
     - On the extracted cells the shortest quarter moves from 0.5 to 0.7 ns (reports/working_range.toml). At 0.5 ns ecrl_ao21_1 recovers to 0.914 V at tt and 0.953 V at ss, and ecrl_and2_1 reaches 1.355 V at ss against 1.44 V. tests/test_working_range.py runs the gates' decks.
   * - **R37**

       The architecture describes the DC branches by sweep direction
     - Under ngbehavior=hsa each DC point is solved afresh from the .nodeset, so the nodeset chooses the branch, and an upward sweep from the X-high nodeset crosses at -0.428 V.
     - Minor
     - The Sizing manual and benches/dc.sp state that the nodeset chooses the branch. The architecture is the shared plan and is not edited here.
     - tests/test_dc.py: test_flip_points_agree_with_a_slow_ramp, where a slow transient ramp of vd agrees with the nodeset method.

Review of the layout template
-----------------------------

The layout template of step 4 changed the plan in its details (the Layout manual), and one fresh reviewer, given only the users' request, the architecture and that manual, reviewed it by drawing the catalogue's cells and networks of the full library with the template and running Magic on them. It made five findings, R38 to R42, four of them serious.

.. list-table::
   :header-rows: 1
   :widths: 14 32 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - **R38**

       ecrl_buf_4 cannot be drawn
     - The latch block draws at most two fingers a side, so the widest latch is 2 x 0.63 um. In the reviewer's deck that latch gives 3.02 times the current of one 0.42 um pfet at tt and 3.14 times at ss, short of the factor of 4 that the drive row asks of ecrl_buf_4.
     - Serious
     - Not fixed yet. The latch block must take any count of fingers a side, with PC and the outputs alternating, before ecrl_buf_4 is sized.
     - tests/test_layout.py refuses a latch of 3 x 0.42 um by cell and width. ecrl_buf_4 comes in step 7.
   * - **R39**

       Every central cell takes a met1 jumper
     - With the fewest trails only, each cell's order put X or X_N on the far side of the other trunk, and each cell carried one met1 jumper over 66 to 72% of its width on row 1, which Magic also wrote into the output pin of the LEF.
     - Serious
     - A trail may end on VGND, whose columns meet at the rail, and the template ranks met1 jumpers before columns. ecrl_buf_1, ecrl_buf_2 and ecrl_and2_1 now join every net in li1, at one column more each. ecrl_ao21_1 keeps one jumper, where its parallel pair's inner net crosses X, which li1 cannot do.
     - tests/test_layout.py: test_central_cells_take_no_met1_jumper and test_ao21_takes_one_jumper_where_its_parallel_pair_crosses_x.
   * - **R40**

       One input in separated gate groups cannot be drawn
     - The exclusive or and the multiplexer drive each input in two networks, and a series stack of two-finger devices cannot keep both inputs' fingers together, so the template refused ecrl_and2_1 with pull_x_n at 2 x 0.63 um, any two-finger network of ecrl_ao21_1, and both cells of the full library.
     - Serious
     - Partly fixed. One input's separated groups share one pin bar when every group between them takes the other level, so ecrl_and2_1 draws with two-finger networks. ecrl_ao21_1 with a two-finger X network, and the exclusive or and multiplexer, still find no order and stop with a named error.
     - tests/test_layout.py: test_series_fingers_split_one_input_and_share_its_pin, test_network_the_template_cannot_draw_fails_clearly, and test_ao21_with_two_finger_x_network_is_drawn, a listed miss. The cells of step 7 need the rest.
   * - **R41**

       OpenROAD drops the well pins
     - Magic's LEF puts nwell and pwell shapes in VPB and VNB of every logic cell and in VGND and VPWR of ecrl_tap. The sky130hs technology LEF defines neither layer, so OpenROAD reports "undefined layer" and holds no shape for those pins, and none for the tap's supplies.
     - Serious
     - Fixed. flow/wells.tcl adds nwell and pwell as masterslice layers to the loaded sky130hs technology before any cell LEF is read, and global connections put VPB on VPWR and VNB on VGND.
     - tests/test_flow.py: test_lefs_read_without_warnings reads the technology LEF, the well layers, the site and every cell LEF with no warning, and test_without_the_well_layers_the_cells_warn shows the undefined-layer warnings without them. signoff's routed check passes LVS of the block in CI.
   * - **R42**

       The cells are about twice as wide as the kit's
     - No nfet stands under the latch block and each cell has a margin column on both sides. The reviewer found ecrl_buf_1 at 8 sites against 4 for sky130_fd_sc_hs__buf_1, ecrl_and2_1 at 10 against 5 and ecrl_ao21_1 at 12 against 7 for sky130_fd_sc_hs__a21o_1. After the fix of R39 and the shorter jumper of ecrl_ao21_1 they take 9, 11 and 13 sites, with the extra width in wiring that loads the outputs (the row ecrl:spec:ao21_1_energy of signoff/pending).
     - Minor
     - Not fixed. The template trades density for one floorplan that every network of the catalogue can use. A floorplan with nfets under the latch must first move the cross-under and the X_N strap clear of the input contacts.
     - doc/datasheet.rst gives every cell's area beside the kit cell of its function.

Findings of the block's timing and the utilisation study
--------------------------------------------------------

The block's OpenSTA run, the access-point report and the utilisation study of step 5 found five cases. Each was run before it was entered.

.. list-table::
   :header-rows: 1
   :widths: 14 32 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - **R43**

       Drive-1 gates with two sinks exceed max_capacitance once routed
     - In the block of commit b04ff85 routed at 50%, four ecrl_ao21_1 carry and propagate gates and eleven ecrl_buf_1 each fed two gates. With extracted parasitics the X_N rail of u_carry1_d2 carried 5.17 fF against 5 fF, and two-sink rails ranged from 4.6 to 5.2 fF, while the gate-load estimate with 1.0 fF of wire a sink gave 3.8 fF. The mean wire a sink was 1.0 to 1.3 fF at 50 to 70%, but single nets reached 3 fF and more. At 60 and 70% ten and twelve rails were over.
     - Serious
     - Each logic gate drives one sink, and where a signal has more readers a buffer sized for the load fans it out, so a carry reaches the next carry gate two stages on and the adder takes eleven stages and 95 cells. The estimate's wire is 2.0 fF a sink, which makes every buffer of two or three sinks ecrl_buf_2.
     - tests/test_block.py: test_every_logic_gate_drives_one_sink and test_buffer_2_is_used_where_the_load_needs_it. ``make block-timing`` in CI, with no load violation in the block run of commit 5ae9c76.
   * - **R44**

       OpenSTA's violation count leaves out a net over its limit
     - On the block of commit b04ff85, OpenSTA 26Q2 gave 0 from its max-capacitance violation count and left u_carry1_d2/X_N out of report_check_types -violators once the operand ports had driving cells, while ``report_check_types -max_capacitance -net carry1_d2_n`` showed 5.17 fF against 5 fF, violated.
     - Serious
     - flow/sta.tcl checks the capacitance and the slew of every net on its own and writes each check as a row, and ecrl/timing.py counts the rows whose slack is below zero.
     - tests/test_timing.py: test_a_load_just_over_its_limit_counts and test_a_slack_just_under_zero_counts.
   * - **R45**

       The per-net check leaves out the operand ports
     - The per-net report gives no check for a net driven by a port, so an operand over its driving cell's max_capacitance passes. With ecrl_buf_1 as the driver, five operands of the block of commit b04ff85 were over, the worst A_N[3] at 8.67 fF.
     - Minor
     - The operands are specified as driven by ecrl_buf_2 or stronger, since each feeds three gates across the block. flow/sta.tcl writes each operand's load, and the reader holds it against the driving cell's max_capacitance from the Liberty.
     - tests/test_timing.py: test_an_operand_load_is_held_to_its_driving_cell. In the block run of commit 5ae9c76 the largest operand load is 7.2 fF against 10 fF.
   * - **R46**

       Access points of a master pin are gathered over every orientation
     - The report takes a master pin's access points, which OpenROAD keeps per orientation, and keeps those that fall inside the instance's own pin shape. In the block of commit b04ff85, 44 of 192 such points lie inside the shape in both R0 and MX, so a point of the other orientation's pattern may be counted. All 44 are on X and X_N, and the inputs and PC have exactly two points each.
     - Minor
     - Not fixed. A counted point still lies on a track crossing inside the pin's shape, and the scripting bindings of OpenROAD 26Q2 do not tell which orientation a point belongs to.
     - None. The inputs and PC, where the count is at its limit, are not affected.
   * - **R47**

       The committed utilisation passes with almost no margin
     - The study of commit 5ae9c76 is clean at 50 and 70% but not at 60%, where the X_N rail of the buffer u_generate3_d2 carries 5.8 fF. At 70% the least margin is 0.065 fF, on the X_N rail of u_generate3_d1 at 4.935 fF, and the max_transition slack of that rail at the longest quarter is 1 ps.
     - Minor
     - Not fixed. Placement and routing repeat exactly at fixed seeds and thread counts, so the committed step gives the same result in every run, and the study runs again whenever the netlist or the cells change. Wire on a single-sink rail is what the estimate cannot bound.
     - ``make block-repeat`` in CI. reports/utilisation.md.
   * - **R48**

       Unconverged time step at long quarters
     - At 20 ns quarters ecrl_buf_1's X rise delay read 1.266 ns against 0.977 ns at a tenth of the step.
     - Serious
     - Delay copies step at most 25 ps, searches 250 ps.
     - tests/test_time_step.py. reports/time_step.md.
   * - **R49**

       Energy bench toggled one pair a copy
     - ecrl_and2_1 alternating A B = 11 and 00 draws 12.56 fJ at tt.
     - Minor
     - Copies alternate every two vectors on which X differs. Three circuit attempts missed.
     - tests/test_energy.py. signoff/pending.

Items noted but not shown to fail
---------------------------------

The design review of the architecture noted two risks that no case showed to fail. Both concern the energy row of the specification, which allows 12 fJ times the drive.

The probe and2 leaves about 2.6 fJ of margin under that limit. The energy bench exists since step 2, and ecrl_buf_1 draws 10.95 fJ at tt and 9.68 fJ at ss on it (doc/datasheet.rst), a margin of 1.05 fJ. It first looks at the and2 margin on a project cell when ecrl_and2_1 is extracted in step 4.

Extraction may add about 1.4 fF to each rail of ecrl_xor2_1 and ecrl_mux2_1, which would bring their energy to 11.5 to 12.3 fJ. These two cells are drawn in step 7, and the energy bench is run on their extracted netlists as soon as they exist, ahead of the rest of that step.

A miss in either case is entered in the pending list (the architecture, section Sign-off and CI), and the limit is not eased.
