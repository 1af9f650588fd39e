Routed block
============

The routed block is the first part of the demonstrator, built from the cells that exist. One
``cml_bias`` feeds VB to every tail. A ``cml_ef_1`` shifts the input clock to L2 for the first
divide-by-2 (two ``cml_latch_1``, the slave clocked by the swapped pair), a second ``cml_ef_1``
shifts that stage's output to clock the second divide-by-2, and a ``cml_mux2_1`` chooses the
divide-by-2 or the divide-by-4 output. Its netlist, ``block/bottomrail_demo.v``, is written by
hand, and the level check passes on it (``make block-levels``). Every row cell is used at least
once, so a new cell must join the block before the routed check of
``signoff run signoff/cells.toml`` can pass again.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Use
   * - CLK, CLK_N
     - input
     - L1
     - clock pair
   * - SEL, SEL_N
     - input
     - L2
     - high chooses the divide-by-4 output
   * - IREF
     - input
     - reference current
     - from the IREF reference of cells/cml_bias/datasheet.rst
   * - Y, Y_N
     - output
     - L1
     - divided clock
   * - VCC, VEE
     - supply
     -
     - TopMetal1 straps

``make block`` runs the flow into ``build/block/``: three OpenROAD steps (``block/floorplan.tcl``,
``block/place.tcl``, ``block/route.tcl``, each reading the database of the one before and writing
its own log), then ``block/merge.py``, which reads the routed DEF through the kit's layer map with
KLayout and takes every placed cell from its own GDS. A step that fails stops the build and names
its log. The schematic for LVS, ``build/block/bottomrail_demo.spice``, is written from the Verilog
by ``python3 -m bottomrail.schematic``, with the port order of each cell's own schematic. Nothing
routed is committed.

Floorplan
---------

The core is three rows of 189 sites (90.72 um by 50.4 um), with alternate rows flipped about X.
The core starts at (4.80, 5.04) um, on whole tracks, so the routing tracks, offset by half a pitch
from the die origin, are offset by half a pitch from every cell origin. ``initialize_floorplan``
would put the first row a whole row height above the die edge, so the floorplan step makes the
rows again where the core starts. The routing tracks are 0.48 um in x and 0.42 um in y on Metal1
to Metal5 (design review R10). Signal routing uses Metal2 to Metal5.

``cml_bias`` is fixed at the start of the first row. IREF carries up to 1.15 mA, which a minimum
wire (0.6 mA at 80 %) or a router's via (two cuts at most) cannot hold, so the block's IREF pin is
itself the wire: 0.8 um of Metal2 on the x track under the cell's IREF pin, from the die's lower
edge into that pin, with no via (1.28 mA at 80 %).

OpenROAD's global placer leaves eight cells of 45 to 68 sites piled in the middle of the core,
which the legaliser cannot resolve. The place step therefore packs the rows first-fit, widest cell
first, which is legal by construction, and ``improve_placement`` (seed 1) and
``optimize_mirroring`` then shorten the wires. The signal pins are placed on Metal2 and Metal3 at
the die edge after the cells.

.. list-table::
   :header-rows: 1

   * - Row (y of origin)
     - Orientation
     - Cells, left to right
   * - 0 (5.04 um)
     - R0
     - XBIAS, XS2, XS1
   * - 1 (21.84 um)
     - MX
     - XM2, XM1
   * - 2 (38.64 um)
     - R0
     - XMUX, XEF1, XEF2

Measured by ``signoff run signoff/demo.toml`` and ``make block`` at the landing that added the
block:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Die
     - 100.32 um by 60.48 um, 6067.4 um2 (``bottomrail_demo.area_um2``)
   * - Core
     - 90.72 um by 50.4 um, 4572.1 um2
   * - Cells
     - 4072.3 um2, 89 % of the core
   * - Signal wiring
     - 658 um on Metal2 to Metal4, 76 vias (``build/block/route.log``)
   * - Static current from VCC, IREF reference included
     - 9.00 mA at tt, 8.25 mA at slow, 9.84 mA at fast (``supply_current``, with the sized
       cells of doc/sizing.rst)

The static current agrees with the sum of the cells' design currents: five tails (four latches
and the multiplexer) at I_U = 0.7 mA draw 3.5 mA, the two followers 2 mA each, and the bias cell
its IREF of 1.0 mA and the bleed and helper current of about 0.5 mA, 9.0 mA in all. The spec row
``supply_current`` of ``signoff/demo.toml`` holds the extracted block to 15 % of that sum at tt,
slow and fast. Its limit covers the spread of I_U over the RES corners and catches a missing or
doubled cell.

Power grid
----------

The grid follows the rail and strap rules of doc/row.rst. Metal1 rails of 2.4 um lie on every row
edge over the cells' own rails. TopMetal1 straps, one VCC and one VEE every 12.0 um, run over the
whole core and are the block's supply pins. Where a strap crosses a rail of its own supply, a via
stack joins them.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Rails
     - Metal1, 2.4 um, on the four row edges (VEE at 5.04 and 38.64 um, VCC at 21.84 and 55.44 um)
   * - Straps
     - TopMetal1, 2.48 um wide, 1.64 um apart in each pair, 12.0 um pitch for each supply
   * - Strap centres
     - VCC at 5.80 + 12 k um, VEE at 9.92 + 12 k um (k = 0 to 7)
   * - Via stack on a rail
     - 25 cuts (5 by 5) of each of Via1 to Via4, 4 cuts (2 by 2) of TopVia1
   * - Farthest row end from a strap
     - 5.72 um (VCC, right end), under the 6 um of design review C6

The straps are 2.48 um wide, not the 1.64 um first planned, because a 1.64 um strap holds only one
column of TopVia1 (2 cuts over a rail, 2.24 mA at 80 %). A stack can collect 3.84 mA from both
sides of a shared rail (design review C7), and four cuts hold 4.48 mA.

VB is a signal net of the netlist. Abutted cells share their VB line, and the router joins the VB
pins of every cell across the rows.

EM of the grid
--------------

``make block-em`` runs ``python3 -m bottomrail.block_em`` on the routed DEF. It places every cell's
rail entries (the EM probes of its generator, at the worst corner, doc/row.rst) on the rail of
their net by the cell's position and orientation, and adds the entries of both rows on a shared
rail. Each rail is solved as a resistor network: Metal1 segments between its entries and its feed
points (the complete via stacks of its own supply), and each stack a resistor of its cuts to an
ideal strap. The resistances are those of the SG13G2 process specification (Sections 2.13 and
2.14) in three solves: typical, maximum at 105 C, and maximum Metal1 at 105 C with typical vias,
because the share of each stack follows the ratio of stack to rail resistance. Every figure is
the largest of the three. The check holds every point of each rail to 1.92 mA, every via level
of each stack to its current, and each strap to the sum of its stacks, and it requires a feed
point within 6 um of every rail end. It also computes the VEE drop from the bias cell's R_DEG foot
to every tail's R_DEG foot and holds it to the 5 mV of the row template. The straps are taken as
ideal, and both loads of a latch are counted at the full tail current, which overstates the load
side.

The smallest margins of the routed block (``make block-em`` with the sized cells of
doc/sizing.rst):

.. list-table::
   :header-rows: 1

   * - Item
     - Figure
     - Limit
   * - VEE rail at y = 38.64 um, x = 67.65 to 69.92 um
     - 1.527 mA
     - 1.92 mA
   * - VCC rail at y = 21.84 um, x = 38.67 to 41.80 um
     - 1.333 mA
     - 1.92 mA
   * - VCC row ends at x = 95.52 um
     - 5.72 um to the last strap
     - 6 um
   * - VEE drop from XBIAS to the first pull-down of XEF1, maximum at 105 C
     - 2.45 mV
     - 5 mV

At the first sizes (1 mA tails) the same margins were 1.676 mA, 1.633 mA and 3.03 mV. A second,
dense solve of that network outside the project reproduced every rail maximum and drop, and
with the straps as TopMetal1 resistors fed from one end its largest drop rose to 3.41 mV.

The tests of ``tests/test_block_em.py`` hold the case of design review C1: two ``cml_bias`` cells
facing each other across a shared VEE rail, with straps 12 um apart, which must fail the rail
limit. An earlier four-row placement of this block failed the first model, with two latches facing
across a VEE rail, so the grid holds placement by placement and not for every ordering (design
review B1). The VB drop is not computed yet (design review C8).

Checks of the block
-------------------

.. list-table::
   :header-rows: 1

   * - Check
     - Run
     - Result at the landing that added the block
   * - Routed check: every row cell used as now drawn, DRC and LVS of the merged GDS
     - ``signoff run signoff/cells.toml`` (routed)
     - pass, 72 devices match, no DRC violation
   * - DRC, LVS against the schematic from the Verilog, extraction, static supply current
     - ``signoff run signoff/demo.toml``
     - pass, 72 devices and 9 ports match
   * - Levels and pairs of every input
     - ``make block-levels``
     - pass, 8 instances, 13 input pairs
   * - EM of the power grid
     - ``make block-em``
     - pass, 4 rails and 16 straps
   * - The kit's KLayout LVS (``run_lvs.py``), not part of CI
     - run once on ``build/block/6_final.gds``, outside CI
     - fails, as it does on ``cml_latch_1`` alone, because it extracts the ptap1 strips as one
       ptap1 device (design review C4)

The flow takes 117 s on two cores (``taskset -c 0,1 make block``, 195 s of CPU), most of it in
the detailed router's pin access (doc/ci_budget.rst).
