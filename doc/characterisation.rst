Characterisation
================

Each logic cell is characterised at tt_025C_1v80 and ss_100C_1v60 on the netlist that ``signoff extract`` writes, with the combined sky130A models. The results are the library files lib/ecrl__CORNER.lib and the delays and limits of the Verilog models in verilog/. This manual gives the definitions that the tables follow. The datasheet (doc/datasheet.rst) gives the figures.

Operation assumed
-----------------

PC is a trapezoid of four equal quarters: it rises, stays high, falls and stays low. A cell's inputs come from a stage one quarter earlier, so the rail that carries a value rises in the quarter before PC rises, stays high while PC rises, and falls while PC is high. Both input rails are therefore null in the hold quarter, and the cell holds its result through it.

Every PC edge and every input edge of the characterisation is a straight ramp one quarter long. The PC transition in the tables is the slew of that ramp between the slew thresholds, 0.3 times the quarter.

Working range
-------------

The working range is the set of quarters for which, at both corners and with 5 fF times the drive on each rail, the residual of a recovered rail stays under the stated low level of 0.9 V and the rising rail reaches 90% of vdd by the middle of the hold quarter. ``python3 -m ecrl.working_range`` measures both figures from 0.2 to 20 ns quarters on every logic cell of the catalogue, each with 5 fF times its drive, with toggling and repeating data, takes the worst cell at each quarter and writes the range to reports/working_range.toml. The range today is 0.7 to 20 ns (reports/working_range.toml). The Liberty index of PC transitions holds the shortest quarter, the longest quarter and their geometric mean.

Thresholds
----------

A recovering rail stops at its residual, so the fall thresholds lie above the stated low level at both corners (0.9 V is 56% of vdd at ss).

.. list-table::
   :header-rows: 1

   * - threshold
     - rise
     - fall
   * - delay, input and output
     - 50%
     - 75%
   * - slew
     - 60% to 90%
     - 60% to 90%

Sessions
--------

A session characterises one cell at one corner. It runs two ngspice processes in turn, each with one thread, which load the models once and are fed commands through a pipe. The first holds the delay copies and the leakage states. It runs one transient at each quarter of the index, which measures the arcs, the energy and the capacitance. The second holds the copies of the constraint searches and runs four passes at each quarter. The first pass of a quarter starts every search, and the three later passes alter only the offsets of the edges that the searches move.

Every transient is bounded by a largest time step, a share of the quarter that is bounded again in picoseconds.

.. list-table::
   :header-rows: 1

   * - transient
     - largest step
     - at 0.7, 3.74 and 20 ns quarters
   * - delay copies
     - 0.05 quarter, at most 25 ps
     - 25, 25 and 25 ps
   * - searches
     - 0.025 quarter, at most 250 ps
     - 17.5, 93.5 and 250 ps

The rise delay and the energy follow the latch's jump, which lasts about as long at every quarter, so the delay copies need a step bounded in time. A search compares copies within one transient, so it settles at a longer step. ``make time-step`` characterises every cell again at half of both steps. Each delay, slew, energy, charge and capacitance must then move by under 1% of its value, and each setup and hold by under 1% of its quarter. reports/time_step.md gives the largest move of each table.

Each moved pulse is the same straight ramp, drawn by a behavioural source from the quarter and the copy's offset. A piecewise linear source would give the simulator a breakpoint at each staggered corner, and several hundred corners a few picoseconds apart force a run of short steps on the whole netlist, which doubled the time points of a later pass of ecrl_and2_1.

The measured cycle is the fourth. The three cycles before it carry data, so every measured edge follows at least two cycles of toggling data. Each figure is measured twice, once after a vector that raises the other output (toggled) and once after the same vector (repeated), and the worse is kept. Where a vector has no flipped twin that raises the other output, the toggled history uses the first vector that does, counting down from all ones.

Input vectors
-------------

A cell with several input pairs is driven with every valid vector, one value on each pair. Which output rises on a vector follows from the pull-down networks, never from the catalogue's expression. X rises where the network of X_N conducts, and X_N rises where the network of X conducts. A vector on which both networks or neither conduct stops the run.

.. list-table::
   :header-rows: 1

   * - cell
     - X rises on
     - X_N rises on
   * - ecrl_and2_1
     - A = B = 1, through the series stack
     - the other three vectors, through one parallel device or both
   * - ecrl_ao21_1
     - B1 = 1, or A1 = A2 = 1 with B1 = 0
     - the other three vectors

Every valid vector is simulated for each output edge, after both histories, at every point of the index, and the slowest is kept. The arcs carry no ``when``, so each table holds the slowest vector's delay and slew. For ecrl_and2_1 a single conducting device of the parallel network is expected to give the slowest rise of X_N, and the result file names the vector that gave each rise delay so that this can be read off rather than assumed.

Output arcs
-----------

X and X_N rise at the PC rise and fall at the PC fall, so each output has a rising_edge arc with cell_rise and rise_transition and a falling_edge arc with cell_fall and fall_transition, both related to PC. The tables are indexed by the PC transition and by the load on the output, 0.1, 0.4 and 1.0 times max_capacitance.

At ss the residual of a repeated value can stay above the 50% delay point (0.8 V) until PC overtakes it. Such a rail is valid before PC rises, so its delay is taken as the start of the evaluate quarter, which lies below every measured delay and leaves the table to the toggled history. A setup copy whose output is held in this way arrives at the start of its window.

The outputs are described by a statetable over PC and the input rails, whose internal nodes IQ and IQN follow the function while PC is high and the inputs are valid, and keep their value otherwise. X is IQ&PC and X_N is IQN&PC. This form states the hold quarter, which a function of the inputs cannot, and a PC rise over null inputs repeats the last value, as a rail's residual does.

.. list-table::
   :header-rows: 1

   * - limit
     - value
   * - max_capacitance on X and X_N
     - 5 fF times the drive, the load for which the working range holds
   * - max_transition on X and X_N
     - the larger of the rise and fall slew at that load and the longest quarter
   * - max_transition on PC
     - the PC transition of the longest quarter

Setup and hold
--------------

Setup and hold of each input rail are measured against the 50% point of the PC rise, for both senses of the input, at each quarter of the index and at the largest load. The constraint tables have one index, the PC transition, because the input's own edge is the output of a stage on the same quarter.

The other pairs stay at one value through every cycle of a search, and each value under which the searched pair decides the output is searched. The Liberty value is the largest over these side values and both histories.

.. list-table::
   :header-rows: 1

   * - cell
     - input pair
     - side values searched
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
     - A1 A2 = 10, 01 and 00

.. list-table::
   :header-rows: 1

   * - constraint
     - the moved edge
     - rule
   * - setup, rise
     - the rail rises late to carry this cycle's value
     - the PC-to-output delay grows by at most 10%, and the wrong rail rises by at most 10% of vdd above its level at the start of the PC rise
   * - setup, fall
     - the rail that carried the last value goes null late while the other rail rises
     - the same
   * - hold, fall
     - the rail goes null early after carrying this cycle's value
     - neither output moves by more than 10% of vdd from its nominal waveform over the evaluate and hold quarters
   * - hold, rise
     - the rail rises early to carry the next value while the other rail's result is held
     - the same

A setup is the latest passing arrival, and a hold the earliest, each taken at the edge's own threshold crossing. The search drives four copies of the cell per search with staggered edges in one transient. The first pass spans the whole range, ends included, and each later pass places its four copies strictly inside the bracket between the last passing and first failing copy, so the bracket shrinks by three and then by five in each of three later passes. The reported value is the last passing copy, and the step is the final bracket. Where every copy passes, the far end of the range bounds the constraint from above, and the datasheet says so. Searches whose nominal stimulus agrees up to the end of the hold quarter share one reference copy.

Energy, capacitance and leakage
-------------------------------

internal_power of X and X_N, related to PC, holds in rise_power the energy drawn from PC per cycle on toggling data, the largest over the valid vectors, less the load's C times vdd squared, which a timing tool adds for the rail that rises and falls. It may be negative at large loads. fall_power is zero.

The capacitance of an input rail is the charge its source delivers over its rise, over vdd, the largest over the vectors on which that rail carries. The capacitance of PC is the charge PC delivers over its rise on toggling data, over vdd, less the load, the largest over the vectors. Both are taken at the lightest load of the index. It includes the crowbar current of each evaluation.

Leakage is the power drawn from PC and VPWR at an operating point in each static state, PC high with each valid vector and PC low with null inputs. A cell with n input pairs therefore has 2^n + 1 states, and cell_leakage_power is their mean.

Checks against sign-off
-----------------------

signoff's liberty and logic checks pass these files. Its arcs check simulates each PC edge after one earlier cycle with fast edges and inputs settled long before PC rises, and takes energy from the supplies only. The rise delays and slews of every cell, the fall delays of ecrl_and2_1 at ss and of ecrl_ao21_1, the PC capacitance of ecrl_and2_1 at tt and the energy of the buffers and of ecrl_and2_1 at ss therefore differ from its figures. Those items are 'tool:' rows of signoff/pending, each with the figures of the check, and the project's own second opinions stand in for them. At the longest quarter the check looks at one bend of each rise table, and passes all but the X rise delays of ecrl_buf_1 and ecrl_and2_1 at ss, which lie 13% and 16% over its figures.

.. list-table::
   :header-rows: 1

   * - figure
     - second opinion
   * - PC capacitance
     - tests/test_second_opinion.py, an independent deck of ecrl_buf_1 at the shortest quarter, tt
   * - rise delay and slew of X, rise slew of X_N, fall delay and fall slew of X
     - tests/test_second_opinion.py, one deck of the output arcs of every logic cell at each corner, at the shortest quarter and 2 fF times the drive
   * - setup and hold
     - tests/test_second_opinion.py: the Liberty value at tt and the shortest quarter, found again there by plain bisection, and the Liberty value and 30% short of it at the grid point whose setup is the largest share of its quarter (ss and 0.7 ns today); the power-up case starts with its outputs held at 0 V
   * - energy
     - tests/test_power.py, OpenSTA's report_power for each logic cell at 5 fF times the drive against the energy bench
   * - rise delay of X and X_N, and energy, at the longest quarter
     - tests/test_time_step.py, the delay copies of ecrl_buf_1 at tt and the lightest load, run again at a tenth of the largest step
   * - four-phase behaviour
     - ecrl/fourphase.py, the extracted cell against its Verilog model
