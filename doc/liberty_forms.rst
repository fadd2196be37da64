Liberty forms for the hold quarter
==================================

The Liberty files describe each output by a function of its input rails and PC. For ecrl_buf_1 these are ``(A)&PC`` on X and ``(A_N)&PC`` on X_N. That is the right view for valid inputs, but during the hold quarter the previous stage recovers, so both input rails are null while PC is high. The transistors and the Verilog model hold the output, and the function gives 0 (the design review, R2). The architecture asks for a latch or statetable form that also holds, judged by signoff with vectors over four quarters, to replace the function form if signoff's liberty and logic checks and OpenSTA accept it (the architecture, section Characterisation and Liberty).

This study tried both forms on ecrl_buf_1 at tt_025C_1v80 and ss_100C_1v60. It changes nothing in the generator, and no form is adopted here.

Forms tried
-----------

Each form is a copy of the built library in which only the output functions and one new group differ. Timing arcs, constraints, energy tables, limits and pins are those of the built library.

.. list-table::
   :header-rows: 1
   :widths: 18 42 20 20

   * - Form
     - Added group
     - X
     - X_N
   * - function
     - none (the built library)
     - ``(A)&PC``
     - ``(A_N)&PC``
   * - latch
     - ``latch (IQ, IQN)`` with ``enable : "PC&(A^A_N)"`` and ``data_in : "A"``
     - ``IQ&PC``
     - ``IQN&PC``
   * - statetable
     - ``statetable ("PC A A_N", "IQ IQN")``, shown below
     - ``IQ``
     - ``IQN``

The latch is open only while PC is high and the inputs are valid, which is the condition under which the Verilog model takes a new value. The statetable states the same behaviour row by row. With PC low both nodes are low, a valid input sets them while PC is high, and null inputs leave them unchanged.

.. code-block:: text

   statetable ("PC A A_N", "IQ IQN") {
     table : "L - - : - - : L L, \
              H H L : - - : H L, \
              H L H : - - : L H, \
              H L L : - - : N N";
   }

Two deliberately wrong copies served as controls, to show that the check can see the hold at all. The first is a latch whose enable is ``PC`` alone, which follows the null input to 0. The second is a statetable whose null row reads ``L L``.

How they were judged
--------------------

The copies are in build/power/lib/FORM/, written by build/power/forms.py. The configuration build/power/dev.toml includes the locked limits, repeats the library, cell and tap bench entries of the signoff configuration, and names the copies in its two corners through a ``form`` entry of [vars]. Each form was run from the project's root with

.. code-block:: text

   signoff run build/power/dev.toml -D form=FORM -j 2 --out build/power/signoff/FORM --only liberty,logic -v

The [[cell]] entry of ecrl_buf_1 keeps its legal pair, precharge and levels, and adds eight vectors. Inputs start at 0.

.. list-table::
   :header-rows: 1
   :widths: 10 22 30 38

   * - Step
     - Vector
     - Quarter
     - Transistors
   * - 0
     - ``A=1``
     - wait, input valid
     - both rails low
   * - 1
     - ``PC=1``
     - evaluate
     - X high
   * - 2
     - ``A=0``
     - hold, inputs null
     - X stays high
   * - 3
     - ``PC=0``
     - recover
     - both rails low
   * - 4
     - ``A_N=1``
     - wait, input valid
     - both rails low
   * - 5
     - ``PC=1``
     - evaluate
     - X_N high
   * - 6
     - ``A_N=0``
     - hold, inputs null
     - X_N stays high
   * - 7
     - ``PC=0``
     - recover
     - both rails low

A second configuration, build/power/plain.toml, is the same without ``precharge = "!PC"``. It was run with ``--only logic`` for the reason given under Results from signoff. These files sit in the build folder and are not kept in the repository, and the groups, vectors and commands given here are enough to repeat the study.

Results from signoff
--------------------

The liberty check passed every form at both corners with ``19 of 19 items passed``, including ``pass tt_025C_1v80/opensta: 0 complaints from OpenSTA``, ``pass ecrl_buf_1/tt_025C_1v80/senses: 0 arcs go against the function`` and ``pass ecrl_buf_1/tt_025C_1v80/complete: 0 arcs are missing``. Yosys read every copy.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Form
     - logic, with precharge
     - logic, without precharge
   * - function
     - FAIL, 6 of 10
     - FAIL, 6 of 10
   * - latch
     - PASS, 10 of 10
     - PASS, 10 of 10
   * - statetable
     - PASS, 10 of 10
     - PASS, 10 of 10
   * - latch enabled by PC alone (control)
     - PASS, 10 of 10
     - FAIL, 6 of 10
   * - statetable clearing on null (control)
     - FAIL, 6 of 10
     - FAIL, 6 of 10

The function form fails at the hold step on both outputs and at both corners, while the Verilog model agrees with the transistors.

.. code-block:: text

   fail ecrl_buf_1/tt_025C_1v80/liberty/X: 1 of 8 steps differ; first at step 2, after PC=0 A=1 A_N=0, then PC=1 A=1 A_N=0, then PC=1 A=0 A_N=0: 1.800 V after 1.8 ns, and the model says 0 (at most 0.9 V)
   fail ecrl_buf_1/ss_100C_1v60/liberty/X_N: 1 of 8 steps differ; first at step 6, after PC=0 A=0 A_N=1, then PC=1 A=0 A_N=1, then PC=1 A=0 A_N=0: 1.600 V after 1.8 ns, and the model says 0 (at most 0.9 V)
   pass ecrl_buf_1/tt_025C_1v80/verilog/X: 8 steps agree

The latch and the statetable pass every step of both outputs, against the Liberty and the Verilog, at both corners, for example ``pass ecrl_buf_1/ss_100C_1v60/liberty/X: 8 steps agree``. The clearing statetable fails with the same lines as the function form, so signoff reads the statetable's null row.

The latch control is the exception. With the project's ``precharge = "!PC"``, signoff holds a latch's data while PC is high, as its documentation of precharge says ("a latch's data moves only as the clock did"). The null input then never reaches the latch, and a latch enabled by PC alone passes as well. Without precharge the control fails where it should.

.. code-block:: text

   fail ecrl_buf_1/tt_025C_1v80/liberty/X_N: 1 of 8 steps differ; first at step 2, after PC=0 A=1 A_N=0, then PC=1 A=1 A_N=0, then PC=1 A=0 A_N=0: -0.066 V after 1.8 ns, and the model says 1 (at least 1.62 V)

Every run also noted ``run on the configured vectors only: ecrl_buf_1``. With vectors the logic check walks only the listed sequence in place of every legal input and state, and signoff's arcs check no longer simulates constraints of such a cell (signoff's models page).

Results from OpenSTA
--------------------

OpenSTA 3.1.0 read every copy without a message. It turns the PC arcs of the latch form into ``Latch En to Q`` and lists IQ and IQN as internal pins. In the statetable form the arcs stay ``Reg Clk to Q`` and IQ and IQN are listed as ``unknown``.

A chain of four buffers on PC0 to PC3, with 5 ns quarters, a 1.5 ns PC transition and 5 fF at its end, gave the same paths and slacks in all three forms. Only the names of the start and end points differ.

.. list-table::
   :header-rows: 1
   :widths: 20 40 20 20

   * - Form
     - Start point of the PC1 to PC2 path
     - Setup slack, tt and ss
     - Hold slack, tt and ss
   * - function
     - ``rising edge-triggered flip-flop clocked by PC1``
     - 4.441 and 3.971 ns
     - 5.788 and 5.421 ns
   * - latch
     - ``positive level-sensitive latch clocked by PC1``
     - 4.441 and 3.971 ns
     - 5.788 and 5.421 ns
   * - statetable
     - ``rising edge-triggered flip-flop clocked by PC1``
     - 4.441 and 3.971 ns
     - 5.788 and 5.421 ns

The hold path of the latch form starts at a ``negative level-sensitive latch clocked by PC1``, which is how OpenSTA names the falling_edge arc of a latch. With PC1 moved 5 ns late, all three forms report ``-0.559 slack (VIOLATED)`` at tt and none borrows time, so the latch form does not hide a late stage.

report_power from flow/power.tcl gives the same total in every form, 5.869e-07 W at tt and 5.279e-07 W at ss. The latch form moves the cell from the Combinational row to the Sequential row.

Can a form replace the function form
------------------------------------

Both forms meet the architecture's condition for ecrl_buf_1. Signoff's liberty and logic checks pass them at both corners with four-quarter vectors, where the function form fails at the hold step, and OpenSTA reads them and times and prices a pipeline exactly as it does the function form.

The statetable form is the better candidate. Signoff judges its hold row with or without precharge, and a wrong row fails. The latch form passes, but under the project's precharge setting signoff would equally pass a latch that loses the output, so its hold is not really checked unless precharge is dropped for cells judged by vectors.

Before either form replaces the function form, the Liberty writer would have to emit it for every cell and the vectors would have to walk each cell's legal inputs through four quarters, since they replace the full input walk of the logic check. Only ecrl_buf_1 was tried, and the arcs check was not run on the new forms. Until then the function form stays, and the difference is the one stated in the design review, R2.
