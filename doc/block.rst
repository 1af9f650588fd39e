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

The core is four rows of 189 sites (90.72 um by 67.2 um), with alternate rows flipped about X.
A fourth row was added when ``cml_dff_1`` (136 sites) and two ``cml_buf_1`` joined the block, whose
cells now fill 595 of the 756 sites.
The core starts at (4.80, 5.04) um, on whole tracks, so the routing tracks, offset by half a pitch
from the die origin, are offset by half a pitch from every cell origin. ``initialize_floorplan``
would put the first row a whole row height above the die edge, so the floorplan step makes the
rows again where the core starts. The routing tracks are 0.48 um in x and 0.42 um in y on Metal1
to Metal5 (design review R10). Signal routing uses Metal2 to Metal5.

``cml_bias`` is fixed at the start of the first row. IREF carries up to 1.15 mA, which a minimum
wire (0.6 mA at 80 %) or a router's via (two cuts at most) cannot hold, so the block's IREF pin is
itself the wire: Metal2 as tall as the cell's IREF pin (0.84 um, 1.34 mA at 80 %), from the die's
left edge over the whole cell pin, with no via. It enters from the side because a wire from the
lower edge would cross the VEE rail, whose Metal2 layer it would cut (design review B1).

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
     - XBIAS, XDIV1
   * - 1 (21.84 um)
     - MX
     - XS2, XMUX
   * - 2 (38.64 um)
     - R0
     - XM2, XEF1, XEF2
   * - 3 (55.44 um)
     - MX
     - XLIM2, XLIM1

Measured by ``signoff run signoff/demo.toml`` and ``make block`` with the flip-flop and the buffers
(the tree after f69fb24):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Die
     - 100.32 um by 77.28 um, 7752.7 um2 (``bottomrail_demo.area_um2``)
   * - Core
     - 90.72 um by 67.2 um, 6096.4 um2
   * - Cells
     - 4798.1 um2, 79 % of the core
   * - Signal wiring
     - 892 um on Metal2 to Metal4, 100 vias (``build/block/route.log``); 857 um and 89 vias for the
       three-row block after the rail change of design review B1, 658 um and 76 vias before it
   * - Static current from VCC, IREF reference included
     - 10.46 mA at tt, 9.60 mA at slow, 11.42 mA at fast (``supply_current``); 9.00, 8.25 and
       9.84 mA for the three-row block

The static current agrees with the sum of the cells' design currents: seven tails (two latches,
the two of the flip-flop, the two buffers and the multiplexer) at I_U = 0.7 mA draw 4.9 mA, the
two followers 2 mA each, and the bias cell its IREF of 1.0 mA and the bleed and helper current of
about 0.5 mA, 10.4 mA in all. The spec row
``supply_current`` of ``signoff/demo.toml`` holds the extracted block to 15 % of that sum (8.84 to
11.96 mA) at tt,
slow and fast. Its limit covers the spread of I_U over the RES corners and catches a missing or
doubled cell.

Power grid
----------

The grid follows the rail and strap rules of doc/row.rst. Every row edge carries a Metal1 rail of
2.4 um over the cells' own rails and a Metal2 rail of 2.1 um over that, inside the band that the
cells keep free of metal above Metal1. At 2.4 um the Metal2 rail left the router's wire on the first
track above the band (its edge 1.37 um from the row edge) 0.165 um from the rail, short of the
Metal2 space, where it reached the clock line of ``cml_dff_1``. At 2.0 um it held only one row of
TopVia1 under a strap. pdngen joins the two layers by one
Via1 array along the whole rail, 4 cuts across and one column per site. TopMetal1 straps, one VCC
and one VEE every 12.0 um, run over the whole core and are the block's supply pins. Where a strap
crosses a rail of its own supply, a via stack joins it to the Metal2 rail.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Rails
     - Metal1 of 2.4 um and Metal2 of 2.1 um, on the five row edges (VEE at 5.04, 38.64 and
       72.24 um, VCC at 21.84 and 55.44 um)
   * - Joining the rail layers
     - one Via1 array of 4 by 189 cuts along each rail, 0.48 um pitch
   * - Straps
     - TopMetal1, 2.48 um wide, 1.64 um apart in each pair, 12.0 um pitch for each supply
   * - Strap centres
     - VCC at 5.80 + 12 k um, VEE at 9.92 + 12 k um (k = 0 to 7)
   * - Via stack on a rail
     - 20 cuts (4 by 5) of each of Via2 to Via4, 4 cuts (2 by 2) of TopVia1
   * - Farthest row end from a strap
     - 5.72 um (VCC, right end), under the 6 um of design review C6

The straps are 2.48 um wide, not the 1.64 um first planned, so that they hold two columns of
TopVia1. pdngen draws each stack inside the 2.48 by 2.1 um crossing of strap and Metal2 rail, which
holds two rows of TopVia1 with the kit's TopMetal1 enclosure of 0.42 um (2.0 um held one). Every
stack holds 4 TopVia1 cuts, 4.48 mA at 80 %, over the 3.84 mA that a stack can collect from both
sides of a shared rail (design review C7).

The Metal2 rail was added for design review B1. A Metal1 rail alone carries the whole pile-up of the
entries near a strap, up to 3.6 mA against its 1.92 mA where followers and bias cells face each
other across a shared rail. Beside Metal2 it carries 38 to 59 % of the flow, by the ratio of the two
sheets at the five sets of values below, but next to an entry it still carries most of that entry's
current until the Via1 columns hand it up. Metal2 blocks vertical signal wires across the row edges,
so the router crosses the rows on Metal4.

VB is a signal net of the netlist. Abutted cells share their VB line, and the router joins the VB
pins of every cell across the rows.

EM of the grid
--------------

``make block-em`` runs ``python3 -m bottomrail.block_em`` on the routed DEF. It places every cell's
rail entries (the EM probes of its generator, at the worst corner, doc/row.rst) on the rail of
their net by the cell's position and orientation, and adds the entries of both rows on a shared
rail. Each rail is solved as a resistor network: Metal1 and Metal2 segments between the Via1
columns and feed points, each column a resistor of its cuts between the layers, the entries on
Metal1, and each feed point (the complete via stack of its own supply) a resistor of its cuts from
Metal2 to an ideal strap. The resistances are those of the SG13G2 process specification (Sections
2.13 and 2.14). The model is solved once per rail for a unit current into every Metal1 node, and an
entry between two nodes is shared by them in proportion to distance, which is exact for a chain of
resistors.

The share of each stack follows the ratio of stack to rail resistance, and the share of each layer
the ratio of the two sheets, so we solve five sets of values and take the largest figure of all:

- typical metal and vias;
- maximum at 105 C, the Metal1 coefficient applied to the vias as well;
- maximum metal at 105 C with typical vias;
- typical Metal1 with maximum Metal2 at 105 C, typical vias;
- maximum Metal1 at 105 C with typical Metal2 and vias.

The check holds every segment of each layer to its current (1.92 mA for Metal1 at 2.4 um and 3.36 mA
for Metal2 at 2.1 um), every Via1 column and every via level of each stack to its cuts, and each
strap to the sum of its stacks. It requires a feed point within 6 um of every rail end, and it
computes the VEE drop from the bias cell's R_DEG foot to every tail's R_DEG foot and holds it to the
5 mV of the row template. The straps are taken as ideal, and both loads of a latch are counted at
the full tail current, which overstates the load side. A block whose rails are Metal1 alone is
solved at the first three sets only.

The smallest margins of the routed block come from the command of ``make block-em`` on
``build/block/6_final.def``, the four-row block with the flip-flop and the buffers and the 2.1 um
Metal2 rail (the tree of the landing after 5f09a12):

.. list-table::
   :header-rows: 1

   * - Item
     - Figure
     - Limit
   * - Metal1 of the VCC rail at y = 55.44 um, x = 44.40 to 44.64 um
     - 1.481 mA
     - 1.92 mA
   * - Metal2 of the VCC rail at y = 55.44 um, x = 41.80 to 42.00 um
     - 1.418 mA
     - 3.36 mA
   * - Via1 column of the VEE rail at y = 38.64 um, x = 65.52 um (4 cuts)
     - 0.124 mA
     - 1.28 mA
   * - Via stack of the VCC rail at y = 55.44 um, x = 53.80 um (4 TopVia1 cuts)
     - 1.516 mA
     - 4.48 mA
   * - VCC row ends at x = 95.52 um
     - 5.72 um to the last strap
     - 6 um
   * - VEE drop from XBIAS to the tail of XMUX, maximum at 105 C
     - 2.34 mV
     - 5 mV

The three-row block before the flip-flop and the buffers gave 1.071 mA on Metal1 and 2.05 mV with
the 2.4 um Metal2 rail, 1.527 mA and 2.45 mV on Metal1 rails alone, and at the first sizes (1 mA
tails) 1.676 mA and 3.03 mV. A second, dense solve of that Metal1 network outside the project
reproduced every rail maximum and drop, and with the straps as TopMetal1 resistors fed from one end
its largest drop rose to 3.41 mV.

The tests of ``tests/test_block_em.py`` hold the case of design review C1: two ``cml_bias`` cells
facing each other across a shared VEE rail, with straps 12 um apart, which must fail the rail
limit. The VB drop is not computed yet (design review C8).

Worst orderings
---------------

A placement that passes says nothing of the next one, so ``make block-orders`` runs the same check
on a fixed list of bad orderings of every row cell on the block's own rows and grid, and on the
placed block. The list comes from the entry currents in the cells' EM probes:

- for each rail, every cell once, by its largest entry on that rail, greatest first, each mirrored
  so that the largest entries of a pair face each other, placed from the row's start, and the same
  row mirrored and placed up to the row's end;
- every pair of cells, the one with the greater entry first, repeated along the row, once as it is
  and once with the second cell mirrored, which between them put every side of one cell against
  every side of the other.

Every row holds the same cells at the same places, so both rows on a shared rail put their entries
at the same x. Each pattern is placed at each of the 25 site offsets of one strap pitch. Cells that
do not fit in a row are left out. Cells with the same width and entries are taken once. A cell that
has no probes yet is stood in for by cells that do: ``cml_dff_1`` by two ``cml_latch_1`` side by
side, ``cml_buf_1`` by ``cml_mux2_1``. The VEE drop is checked on the placed block only, because it
depends on where the bias cell sits, and the floorplan fixes that.

A pattern with ``cml_bias`` puts a bias cell in every row, and the block holds one. The figures
below are from ``make block-orders`` with the probes of all six row cells, 34 patterns and 851
placements each. The first three rows are earlier runs on the three-row block. The last two are the
command of ``make block-orders`` on ``build/block/6_final.def`` of the tree after 5f09a12, as routed
and with its Metal1 followpins set to 3.6 um.

.. list-table::
   :header-rows: 1

   * - Grid
     - Worst rail current
     - Limit
     - Placements that fail
   * - Metal1 rails of 2.4 um alone, three rows, as before design review B1
     - 3.596 mA (``cml_ef_1 | cml_bias``, VEE)
     - 1.92 mA
     - 753
   * - Metal1 and Metal2 rails of 2.4 um, three rows
     - 2.281 mA (VEE descending, mirrored)
     - 1.92 mA
     - 273
   * - Metal1 rails of 3.6 um and Metal2 rails of 2.4 um, three rows
     - 2.465 mA (VEE descending, mirrored)
     - 2.88 mA
     - 0
   * - Metal1 rails of 2.4 um and Metal2 rails of 2.1 um, four rows, as drawn now
     - 2.350 mA (VEE descending, mirrored)
     - 1.92 mA
     - 334
   * - Metal1 rails of 3.6 um and Metal2 rails of 2.1 um, four rows
     - 2.532 mA (``cml_bias | cml_bias`` mirrored)
     - 2.88 mA
     - 0

The first row is the same run on the routed DEF of the same placement before the change. Every
failing placement of the grid as drawn fails on Metal1 of one of the three shared rails (a count
of all faults of that run's placements, made outside the project). Every failing pattern holds a
follower or a bias cell except ``cml_buf_1 | cml_buf_1``, whose 5 failing placements of 50 reach
1.987 mA. A scratch solve outside the project, with an upper rail and stacks of no resistance,
still put 1.86 mA on Metal1 beside two pairs of facing follower feet at maximum resistance and
105 C, because the current must cross the Via1 columns first. The grid as drawn therefore leaves
design review B1 open, and the cells' Metal1 rail must widen.

With the Metal1 rail at 3.6 um no placement of the list fails; its nearest item is 0.879 of the
limit. With the 2.0 um Metal2 rail of an earlier version of this landing, whose stacks held two
TopVia1 cuts, the nearest item was a stack at 0.928.

The list does not hold the worst placements (design review Y1). It fills each row with repeated
pairs or with one sorted run from a row end, and it misses groups of a few cells beside empty
sites. Two such groups fail the 3.6 um rail, with nothing else in the block:

.. list-table::
   :header-rows: 1

   * - Cells, in two rows that share a rail
     - Item, maximum at 105 C
     - Figure
     - Limit
   * - Two ``cml_ef_1`` at x = 37.92 and 66.72 um in ROW_0 and in ROW_1
     - Metal1 of the VCC rail at y = 21.84 um, x = 44.880 to 45.115 um
     - 2.884 mA
     - 2.88 mA
   * - ``cml_ef_1`` at x = 4.80 um and a mirrored ``cml_bias`` at x = 33.60 um, in ROW_1 and in
       ROW_2
     - Metal1 of the VEE rail at y = 38.64 um, x = 39.770 to 40.080 um
     - 3.149 mA
     - 2.88 mA

Both figures are from the command of ``make block-em`` on the routed DEF with 3.6 um Metal1
followpins and these cells alone, and ``tests/test_block_em.py`` gives the same on the floorplan's
own DEF. The second group puts a bias cell in each of two rows, as the list's patterns do. A 3.6 um
Metal1 rail therefore does not hold every ordering, and the width that design review B1 needs is
not known until the list, or a search for the worst placement of each rail segment, takes in such
groups. The cells as built cannot take a 3.6 um rail either (design review Y3).

``tests/test_block_em.py`` takes its grid from the floorplan step itself, ``block/floorplan.tcl``
run in OpenROAD with the inputs that ``make block`` gives it, as drawn and with the Metal1 rail at
3.6 um. It holds the widths and cut arrays of the table in Power grid, so a floorplan that draws
another grid fails the test until this document follows. The test keeps the old grid as a case
that must fail and the two groups above as cases that must fail the 3.6 um rail. The list on the
grid as drawn, the list on the 3.6 um rail (whose nearest item is above the test's 0.9 of a limit)
and a list that holds a placement as bad as each group are expected failures.

Checks of the block
-------------------

.. list-table::
   :header-rows: 1

   * - Check
     - Run
     - Result with the flip-flop and the buffers (four rows); before them
   * - Routed check: every row cell used as now drawn, DRC and LVS of the merged GDS
     - ``signoff run signoff/cells.toml`` (routed)
     - pass, 86 devices match, no DRC violation; 72 devices before
   * - DRC, LVS against the schematic from the Verilog, extraction, static supply current
     - ``signoff run signoff/demo.toml``
     - pass, 86 devices and 9 ports match, 9.60 to 11.42 mA; 72 devices, 8.25 to 9.84 mA before
   * - Levels and pairs of every input
     - ``make block-levels``
     - pass, 9 instances, 13 input pairs; 8 instances before
   * - EM of the power grid
     - ``make block-em``
     - pass, 5 rails and 16 straps; 4 rails before
   * - EM of the worst orderings on the block's grid
     - ``make block-orders``, not part of ``make test``
     - fails, 334 of 851 placements (above); 273 with the three-row block and a 2.4 um Metal2
       rail
   * - The kit's KLayout LVS (``run_lvs.py``), not part of CI
     - run once on ``build/block/6_final.gds``, outside CI
     - fails, as it does on ``cml_latch_1`` alone, because it extracts the ptap1 strips as one
       ptap1 device (design review C4)

The flow takes 105 s on two cores with the flip-flop and the buffers (``taskset -c 6,7 make block``,
188 s of CPU; 117 s and 195 s before them), most of it in
the detailed router's pin access (doc/ci_budget.rst).
