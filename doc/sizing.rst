Sizing
======

The sizing study sets the width of every transistor of a logic cell by simulation. It runs once for each cell and drive, before any view is made, and its result is the sizes table that the schematic and layout writers read. The study follows the architecture, section Sizing by simulation. This manual gives the rules as the study applies them, the files it writes and the checks that run with it.

Session
-------

``python3 -m ecrl.sizing cell CELL --out build/sizing/CELL.json`` runs one sizing session. A session holds one ngspice process for each corner, tt_025C_1v80 and ss_100C_1v60, and each process loads the kit's combined models once. Loading the models is the largest part of a session's time, and a second circuit loaded into a process that already holds one loads several times more slowly than the first, so the two corners run in two processes rather than one.

Each process holds one netlist of the cell, written from its catalogue networks, whose widths and finger counts are parameters. The devices carry the diffusion areas and perimeters of the kit's xschem symbols for one finger. Their diffusion squares are left at the model's default, as Magic's extraction leaves them, so the study sees the drive and flip point that the drawn cell has. A device of several fingers is simulated as that many equal devices in parallel (the instance multiplier ``m``).

The circuit of each process holds one copy of the cell and nothing else that an analysis would solve. Every input rail of the copy is the sum of a held level and, for a swept pair, half of the sweep source's voltage, with the complement rail mirrored about vdd/2. A hold resistor ties X to vdd/2 for the drive and is open otherwise. The same sources carry the transient stimulus, which a dc or operating-point analysis ignores. Between analyses ``alter`` sets the levels, the sweep gains and the hold resistor, which needs no reset. A new width, or the branch that the copy's ``.nodeset`` starts from, is set with ``alterparam`` and ``reset``. ``reset`` reads the circuit again from memory and picks each device's model bin afresh, which costs a small fraction of a load.

The copies are never put side by side in one circuit. When a point's gmin stepping fails, ngspice falls back to source stepping for the whole circuit and loses every copy's nodeset, so in a circuit of two copies of ecrl_and2_1 the copy of pair A followed the jump of the copy of pair B and crossed zero fifteen times. Nor is a copy chosen with ``.if``, because a deck with ``.if`` keeps every model of the kit's library, and some of those models use parameters that the library never defines, so ngspice stops to ask whether to run anyway.

Before every ``reset`` the runner checks each width against the model bins (see Model bins), so no candidate reaches ngspice outside a bin.

Candidates
----------

A candidate is a width that the layout template can draw: a count of equal fingers, each from 0.42 um to its band, on the 0.01 um grid. The bands are the diffusion bands of the rule table, 0.81 um for nfets and 0.63 um for pfets. Each total width is drawn with the fewest fingers that give it. Totals between one full finger and two least fingers cannot be drawn, so for pfets the candidates jump from 0.63 um to 2 x 0.42 um.

The candidates of one network are the drawable widths from 0.42 to 3 um in order of total width. Each width is found by bisection over that list, which first tries the narrowest and the widest candidate. A later round of the search starts from the last round's width and steps out in doubling strides to the nearest failing and passing pair before it bisects, so a width that moves by one step costs two or three candidates. A session stops with an error after 120 simulations.

Rules
-----

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Target
     - Measurement
     - Rule
   * - drive
     - The current that X sources with PC at vdd and X held at vdd/2, the input making X high, at tt and ss. For a cell with several vectors that make X high, the least current is taken.
     - Drive 1 takes the narrowest pfet. Drive N takes the narrowest drawable pfet that gives at least N times the current of its drive 1 cell at both corners. The drive 1 cell is simulated in the same session from its own sizing result.
   * - swing
     - The level of each rail at the middle of the hold quarter of a cycle in which it rises, with 5 fF times the drive on each rail, at ss and the shortest quarter of the working range (reports/working_range.toml). The first pair toggles for five cycles, the other pairs held at its first steering vector, and the last two cycles are judged, one for each rail.
     - The pull-down network that takes the other rail low is widened from its flip-point width until the rail reaches 90% of vdd. The latch keeps the drive row's width, because a wider latch makes a series stack harder to flip and loses swing (design review R30).
   * - flip point
     - The differential input at which the outputs cross, with PC at vdd and a common mode of vdd/2, for every pair under every vector of the other pairs under which X follows it. A sweep at 20 mV finds the jump and a second at 2 mV within 40 mV of it reads the crossing.
     - Each pull-down network is the narrowest giving a flip point of 0.6 V or less at tt, in the one direction in which it pulls: X_N's network going up, X's network going down. The flip point farthest from zero over every pair and vector is judged.
   * - energy
     - The energy drawn from PC per cycle at tt, on toggling data with 5 ns quarters and 5 fF times the drive on each rail, averaged over the last two of five cycles.
     - For each pull-down network, the next wider width replaces the chosen one if it draws less energy.

The latch and the pull-down networks load each other, so the drive, flip and swing searches repeat in rounds until no width moves, at most five times. The energy step applies to the pull-down networks only, since the drive row already fixes the latch at its narrowest width. After the energy step the drive, swing and flip rows are checked once more at the chosen widths.

The DC study's sweeps solve each point afresh from the ``.nodeset`` of the copy under test, because the runner uses ngspice's HSPICE compatibility as signoff does. Most points therefore start with gmin stepping. A point where dynamic gmin stepping fails and true gmin or source stepping then completes, before the solver starts on the next point, is a converged point, and the runner accepts it. A point where every method fails ends in an error line, and the session fails.

Cells with several input pairs
------------------------------

A pair steers X only while the other pairs let it. The study therefore sweeps each pair under every vector of the other pairs under which X follows that pair, and keeps the worst flip point of each direction (design review R35). For ecrl_ao21_1 the B1 pair flips down at -0.4890 V with A1 and A2 at 0 and at -0.5050 V with A1 at 1, so a single steering vector would have judged it 16 mV too kindly.

.. list-table::
   :header-rows: 1
   :widths: 20 14 66

   * - Cell
     - Swept pair
     - Other pairs
   * - ecrl_and2_1
     - A
     - B = 1
   * - ecrl_and2_1
     - B
     - A = 1
   * - ecrl_ao21_1
     - A1
     - A2 = 1, B1 = 0
   * - ecrl_ao21_1
     - A2
     - A1 = 1, B1 = 0
   * - ecrl_ao21_1
     - B1
     - A1 = 0, A2 = 0
   * - ecrl_ao21_1
     - B1
     - A1 = 0, A2 = 1
   * - ecrl_ao21_1
     - B1
     - A1 = 1, A2 = 0

At the chosen widths the study reports, for each pair under each of its vectors, both flip points, their offset and hysteresis, the unity-slope points and the peak gain. It reuses the sweeps of the last flip search, so the flip points are read at 2 mV and the unity points mostly at 20 mV, and the peak gain is quoted with the step of the segment that gives it. For the cell as a whole it reports the worst flip point of each direction, the rest current of the worst of all valid input vectors at the rails, and the crowbar current with every pair swept together, read at vd = 0 on the branch of each nodeset.

Session times
-------------

The sizing stage has 12 core-minutes for 12 sessions (the architecture, section Budgets). A session runs one ngspice process at a time, so its wall time is its core time. The sessions of commit 48c900f, run one at a time on the shared eight-core machine, took:

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Cell
     - Simulations
     - Loading the models
     - Session
   * - ecrl_buf_1
     - 10
     - 15.7 s
     - 17.2 s
   * - ecrl_buf_2
     - 59
     - 14.1 s
     - 24.1 s
   * - ecrl_and2_1
     - 10
     - 18.9 s
     - 21.3 s
   * - ecrl_ao21_1
     - 10
     - 19.1 s
     - 24.9 s

The four sessions run in a row took 94.3 s of wall time and 94.6 s of processor time. Loading the models for both corners takes 14 to 20 s of each session, depending on what else the machine runs, and the searches take the rest. The session prints its time and its loading time, and the sizing report lists both.

Outputs
-------

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - File
     - Content
   * - build/sizing/CELL.json
     - The widths, the drive currents and their reference, the DC study at the chosen widths with one row for each pair under each steering vector, the energy, every candidate with its figure and the pair and vector that gave it, and the session's time and loading time.
   * - build/sizes.toml
     - The sizes table of every logic cell, written by ``python3 -m ecrl.sizing table``.
   * - build/reports/sizing.md
     - The sizing report, written by ``python3 -m ecrl.sizing report``. It lists the result, the drive currents and their ratios to drive 1, the DC study's figures at the chosen widths, what scaling drive 1's widths by the drive would have given, and every candidate.

``make sizes`` runs the study and copies the table to cells/sizes.toml and the report to reports/sizing.md. The views are made from the committed table, and signoff's rebuilt check compares it with the table that CI's sizing stage has just written, so a stale table fails CI. The committed report names the run that wrote it. Session times differ from run to run, so the report is not compared.

Checks of the study
-------------------

tests/test_sizing.py holds the study's own tests: the drawable widths, the bisection on a known edge from both sides and from every start, the crossing and gain readings on stored sweeps of ecrl_buf_1 and of pair B of ecrl_and2_1, the worst flip point, the peak gain and the least level picked in either order, and missing, garbled or wrongly stepped sweeps and results. Stand-in sessions, whose figures follow set rules with no ngspice behind them, size a cell of two pairs by its worse pair, keep the worse of two steering vectors in either order, and fail when a steering vector has no flip point. A further test reads the ecrl_ao21_1 result for the case of design review R35. Three second simulations compare the study's figures for ecrl_buf_1 with independent decks:

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Figure
     - Second simulation
     - Agreement required
   * - drive at tt
     - One pfet of the same width and diffusion, gate at 0 V, drain at vdd/2
     - within 5%, and not above the single device
   * - swing at ss
     - The working-range study on the schematic netlist at the shortest quarter
     - within 5%
   * - energy at tt
     - The energy bench, benches/energy.sp, on the schematic netlist
     - within 2%

Calibration
-----------

``make calibration`` runs benches/calibration/inverter.sp, the 1/0.15 um inverter of "From switch to device" (section "The inverter's transfer curve") and the lesson's three wider variants. ``python3 -m ecrl.calibration`` prints every figure beside the lesson's value: VM, VIL, VIH, the peak gain and its input, the currents at 0 V and 0.9 V, the four rows of PMOS widths and the two derived lines (the VM drop and the peak current ratio of doubling both widths). It is the first stage of ``make test``, so the CI log carries the table. The figures are compared and never gated. The step fails only when the run fails or a figure is missing.

The bench runs at the lesson's condition, the tt models at 1.8 V and ngspice's default of 27 C, not at the project's tt corner of 25 C, whose 2 C would move VM by 0.6 mV and the current at 0.9 V by 1.6% and so hide a model or option error of that size (design review R32).

Model bins
----------

``python3 -m ecrl.bins [--process SECTION] FILE...`` checks that every kit fet of a netlist lies inside a model bin. It reads the bins from the kit's combined models, following the section of each corner's process through its ``.include`` and ``.lib`` lines, and applies the models' ``scale=1u`` to each instance's W and L. A bin holds its lower edges and not its upper ones, and the width binned is W over nf, as ngspice bins under ``ngbehavior=hsa``. A device that no bin holds stops the step with its name, its model, its width and the nearest bin edge, for example ``XMN_X_N_1 (sky130_fd_pr__nfet_01v8) is 0.41 um wide at L 0.15 um, in no model bin; the nearest bin edge is 0.42 um``. A width that is not a plain number, a missing or unreadable model file, or a fet whose model has no bins stops it as well.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Where
     - What is checked
   * - netlist step (ecrl/netlist.py)
     - every netlist that xschem writes, at every corner's process; a failing netlist is removed
   * - extraction step (Makefile)
     - every extracted netlist, which the benches and characterisation read
   * - runner (ecrl/spice.py)
     - every deck, every netlist it includes outside the kit, and every set of parameters that a session alters

The two bin faults of the architecture's section Faults are command faults in signoff/ecrl.toml. tests/faults/width_in_metres.patch writes each W of the schematic writer with a ``u`` suffix, and tests/faults/bin_edge.patch puts one nfet of ecrl_buf_1 at 0.41 um in cells/sizes.toml. In both, ``make build/xschem/ecrl_buf_1.spice`` stops at the netlist step with the 0.42 um edge in its message.
