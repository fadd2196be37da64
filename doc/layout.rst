Layout
======

Every logic cell is drawn by one template, ``layout.logic`` in ecrl/layout.py, from its catalogue networks and the finger counts and widths of the sizes table. No coordinate is written for one cell. The template follows the architecture, section Generator and views, and this manual gives the choices it makes within that plan.

Floorplan
---------

A cell is a row of li1 columns on the 0.48 um site pitch. The nfets stand in one diffusion row in the lower band of the rule table and the latch pfets in one row in the upper band, inside the n-well. Poly gates run vertically midway between columns, so that every source and drain contact lies on a column.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Part
     - Columns
   * - margin
     - One empty column at each cell side next to diffusion, since a contact on the edge column would leave the diffusion 0.115 um from the side, under the 0.135 um the rule table keeps.
   * - left strips
     - nfet strips, the last one ending on X where the order allows.
   * - latch block
     - Three columns for a latch of one finger a side (X, PC, X_N) and seven for two fingers a side (X pin, PC, X, PC, X_N, PC, X_N pin). No nfet stands under the block, except that a strip ending on X or starting on X_N may put that end under the X or X_N pin column of a two-finger block, where the pin's li1 starts above the input contacts. The group of gates beside such an end takes the low level.
   * - right strips
     - nfet strips, the first one starting on X_N where the order allows.

The width in sites is the count of columns, and ``layout.sites`` returns it for the Liberty area and the datasheet.

Latch block
-----------

The block holds the two cross-coupled pfets and their fingers, the X and X_N trunks and the pins of X, X_N and PC on rows 6 and 7. The gate of the X pfet is contacted under the pfet row and strapped in li1 to the X_N trunk, and the gate of the X_N pfet runs as poly under that strap to a contact on the X trunk. This is the one crossing that a cross-coupled latch needs. The block keeps the nfet row out of its columns because its cross-under poly and the trunks fill the space between the diffusion rows there.

Pull-down strips
----------------

Each finger of each pull-down device is an edge between its drain and source nets. The edges are split into trails, each started on a net of odd degree while one is left, so that the diffusion breaks only where two trails have no common net. A device of several fingers gives several parallel edges, which a trail crosses in turn, so its fingers stand side by side and share their diffusions.

A trail may also end on VGND, whose columns each run to the rail and need no wire between them. That break costs a column, and it lets X end one strip beside the latch block and X_N start another on its far side, where both join their trunks in li1. Without it the output of every central cell but ecrl_ao21_1 would cross the other trunk on a met1 jumper (design review R39).

Every such decomposition is tried, each trail either way round and on either side of the latch block. The template keeps the order with the fewest met1 jumpers, then the fewest columns, then the fewest upper straps.

A column between two devices of unequal width is drawn as wide as the wider one. The wider part starts 0.075 um from the narrower gate, so that its end cap keeps poly.4. The nfets stand on the bottom of the lower band, and their contacts sit 0.48 um above the row edge.

Joining nets
------------

VGND runs down from each of its contacts to the rail. X, X_N and every internal net that appears in more than one column are joined in the first of these ways that fits, and the trunk of X or X_N counts as one of that net's columns.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Join
     - Rule
   * - contact level
     - li1 at the height of the contacts, where no other contacted column stands between the ends.
   * - upper strap
     - li1 at 0.90 um, above every contact, where no other upper strap overlaps it and no other trunk stands under it. The columns it joins rise to it.
   * - met1 jumper
     - met1 at 0.495 um, over the contacts, where no other jumper overlaps it. It takes the met1 track of row 1 from the router over its length, so it is used only where li1 cannot cross.

An order in which some net fits none of these is dropped.

Inputs
------

The neighbouring gates of one input form a group with one poly contact and one pin. Groups alternate along a strip between a low contact at 1.40 um, whose pin is a li1 bar on row 3, and a high contact at 1.87 um, whose pin is a bar on row 5. Each bar spans the two columns beside the group, so it covers two grid crossings, and the alternation keeps the bars of neighbouring groups on different rows. The columns above the contacts carry no li1 in the nfet part of the cell, which leaves that space to the contacts and bars.

An input whose gates stand in two groups that are not neighbours shares one pin bar between them. Both groups then take one level, and every group between them takes the other, so the bar passes over their contacts on the other row. A series stack of two-finger devices needs this, since no Euler path keeps both inputs' fingers together. An order in which no alternation of levels allows it, or in which one input stands in two strips, is refused, and a cell with no other order stops with an error that names it. The exclusive or and the multiplexer of the full library are such cells today, and ecrl_ao21_1 with a two-finger X network is another (design review R40).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Pin
     - Row
     - Shape
   * - inputs
     - 3 or 5
     - li1 bar over two columns
   * - X, X_N
     - 6 and 7
     - li1 on the X and X_N pfet columns, or on the outer columns of a two-finger block
   * - PC
     - 6 and 7
     - li1 on the middle source column
   * - VGND, VPWR
     - rails
     - met1 and li1 along the row edges

Every input pin lies below the output and PC pins.

Refusals
--------

The template stops with a LayoutError that names the cell, the network and the width on a finger under 0.42 um or over its band (0.81 um for nfets and 0.63 um for pfets), on a latch of more than two fingers a side, on a network rail that is not an input of the cell, and on a cell with no drawable order.

Checks
------

tests/test_layout.py draws every logic cell and several networks that the catalogue does not hold, among them one that needs a diffusion break, a device of three fingers and unequal networks, and it checks each refusal. signoff's drc, lvs, lef, abutment and original checks judge the drawn cells in CI.
