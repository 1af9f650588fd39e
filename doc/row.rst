Row template
============

Every Bottomrail cell is drawn inside one row template, kept in ``bottomrail/row.py``. The
template takes its values from the latch floorplan and from the placement sweep below. Each value
is given here once, with its reason.

Site and cell height
--------------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Reason
   * - Site ``cml_site``
     - 0.48 um by 16.8 um, CLASS CORE, SYMMETRY X Y
     - the x pitch of the pin tracks and one cell height
   * - Cell height H
     - 16.8 um (40 tracks of 0.42 um)
     - two rows of npn13G2 at the swept pitch, the tap strip, VB and the load resistors (below)
   * - Cell width
     - a multiple of 0.48 um, and at least the cell's largest supply current over 0.08 mA/um
     - whole sites, and the rail EM rule below
   * - Rows
     - alternate rows flipped about X
     - neighbouring rows share a rail

The plan expected 26.46 or 30.24 um, which is three device rows: upper pairs, lower pair and
tail source stacked. We put the tail source on the lower row between the two clock-pair devices
instead, so the latch needs only two rows. The tail collector is reached on Metal2 around the
tail's own emitter and R_DEG sits beside the lower row, fed on Metal3. The latch is 32.64 um by
16.8 um (548 um2, from ``signoff run signoff/cells.toml``). A three-row stack of the same
devices, estimated from the swept pitches and not drawn, would need about 28.3 um by 26.46 um
(749 um2).

Vertical plan
-------------

.. list-table::
   :header-rows: 1

   * - y (um)
     - Item
   * - -1.2 to 1.2
     - VEE rail, Metal1, and under it the ptap1 strip (-0.39 to 0.39)
   * - 2.31
     - VB line, Metal3, 0.2 um wide, full cell width (y track 5)
   * - 4.5
     - origin of the lower npn13G2 row (tail sources, lower pairs, helpers)
   * - 11.92
     - origin of the upper npn13G2 row (4.5 + 7.42)
   * - 13.4 to 16.2
     - output buses and the load resistors, whose upper heads lie in the VCC rail
   * - 15.6 to 18.0
     - VCC rail, Metal1

Placement of the PCells
-----------------------

The closest DRC-clean placement of two PCells was found by a sweep against the kit's own DRC
deck with its extra rules (``make pitch-sweep``, which runs ``python3 -m bottomrail.pitch_sweep
--run-dir build/pitch_sweep``). Its 6,213 trial pairs and 7 single devices are split over four
layouts of at most 3,600 npn13G2 emitters each, because the deck's recommended rule npn13G2.bR
marks any layout with more than 4,000. Each layout gets its own run of ``run_drc.py
--no_density``, two at a time, 121 s of DRC in all on two cores. Every marker must fall in a trial
slot of its own layout, or the sweep fails. The pitch is between outline centres. A pair is
clean at the given pitch and at every larger one tried. The table is from the run of the review
repairs, whose pitches equal those of the first run in one layout.

.. list-table::
   :header-rows: 1

   * - Pair
     - Pitch (um)
     - Gap between outlines (um)
     - Rule one step closer
   * - npn13G2 Nx=1 beside Nx=1
     - 7.010
     - 0.310
     - pSD.b
   * - npn13G2 Nx=2 beside Nx=2
     - 8.860
     - 0.310
     - pSD.b
   * - npn13G2 Nx=1 beside Nx=2
     - 7.935
     - 0.310
     - pSD.b
   * - npn13G2 above npn13G2 (Nx=1 or 2, upper one R0 or mirrored)
     - 7.420
     - 0.310
     - pSD.b
   * - rppd (w=2u or 0.5u, l=2u) beside npn13G2
     - 4.860 or 4.110
     - 0.310
     - EXTB.c
   * - rppd above npn13G2
     - 5.475
     - 0.310
     - pSD.b
   * - ptap1 strip below npn13G2
     - 4.285
     - 0.310
     - pSD.b

Closer placements with the two pSD rings merged (gap -0.19 to 0 um) or with the Activ rings
shared (gap -1.40 to -0.40 um, for every npn13G2 pair of the table) are also clean in DRC, as
the same run reported them. We do not use them. A shared ring changes
what Magic extracts as the device, and an rppd whose pSD overlaps an npn13G2 ring is extracted
with the wrong width and length. The generators therefore keep:

- 0.31 um between the outlines of any two PCells (``floorplan.DEVICE_GAP``);
- 0.42 um between two rppd outlines, the SalBlock space Sal.b (``floorplan.RPPD_GAP``);
- 0.21 um from any PCell outline to a cell side, so that two abutted cells keep both gaps;
- 0.73 um from the cell bottom to the lowest PCell outline, clear of the tap strip.

The rppd outline includes its SalBlock, 0.2 um beyond the body on each side. Note that the pSD.b
and EXTB.c rules that set these gaps are in the deck's extra rules only.

Rails, straps and EM
--------------------

Both rails are Metal1, 2.4 um wide and centred on the cell edge, so each cell carries 1.2 um of
each. Wires are sized at 80 % of the 105 C electromigration figures of the SG13G2 process
specification (Section 2.15), and the wires of a tail source at 60 %. Currents are taken at the
corner where they are largest. Because IREF follows 1/R of rppd (see the bias cell below), that
is res_bcs. The bias cell's reference and the follower pull-downs carry up to 1.114 mA there
(study 1 of ``make review-study`` at the old V_REF), so their wires are sized for 1.15 mA. The
sized tails of the latch and the multiplexer run at 0.7 mA at tt, and their wires are sized for
0.875 mA, the largest tail current over the headroom bench's conditions with mismatch, with some
margin (doc/sizing.rst).

The degeneration drop of every tail, I_TAIL x R_DEG, must lie in the window of 0.21 to 0.24 V at
every corner (design review P3). The bias cell's reference drops V_REF / 5, 228.9 to 231.2 mV
over V_REF's tolerance of 1.15 V +-0.5 %. A sized tail runs at a lower current density than the
reference, so its drop is higher by the difference of their V_BE, 240.4 to 253.8 mV on the
schematic latch over every corner, which is open as review:P3 (doc/sizing.rst).

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Metal1, Metal2 to Metal5, TopMetal1, TopMetal2
     - 1.0, 2.0, 15, 16 mA per um of width
   * - Metal1 0.16 to 0.36 um wide, Metal2 to Metal5 0.2 to 0.3 um wide
     - 0.36, 0.6 mA per line
   * - Cont, Via1 to Via4, TopVia1, TopVia2
     - 0.3, 0.4, 1.4, 10 mA per cut
   * - rppd
     - 1.2 mA per um of width
   * - Highest supply current of a row cell, on either rail
     - 0.08 mA per um of cell width
   * - Rail limit at 80 %
     - 0.8 mA/um x 2.4 um = 1.92 mA
   * - Widest strap pitch of each supply
     - 1.92 mA / (2 x 0.08 mA/um) = 12.0 um (25 sites)

A cell's current enters the rail at a few contacts (the foot of R_DEG, the heads of the loads),
not evenly over its width. The rail segment beside a strap can therefore carry the whole current
of both rows over one full strap pitch when those contacts crowd towards it, which is
2 x 0.08 mA/um x P. The block's power grid places the VCC and VEE straps each at 12.0 um (doc/block.rst).

- A cell that draws more than 0.08 mA per um of width must be made wider. ``cml_latch_1`` draws
  at most 1.15 mA over 32.64 um. ``cml_bias`` draws IREF and its bleed, at most 1.71 mA on VEE,
  and its generator widens it to 21.6 um for that.
- A cell whose entries within one strap pitch of a rail exceed 1.92 mA cannot be fed by the rails
  alone and needs a supply pin of its own, outside the rail band, tied to a strap. This applies
  to ``cml_drv_1``.
- The end of a row is fed from one side only, so a strap or a tie to the core ring must lie
  within half a strap pitch (6 um) of every row end.
- Each strap's via stack collects up to 2 x 0.08 mA/um x 12 um = 1.92 mA from each side, 3.84 mA
  in all. At 80 % that needs at least 12 cuts of each of Via1 to Via4 (0.4 mA per cut) and 4 cuts
  of TopVia1 (1.4 mA per cut). The straps are TopMetal1 2.48 um wide, which holds 20 cuts of each
  of Via2 to Via4 and 4 of TopVia1 over the block's 2.1 um Metal2 rail (doc/block.rst). A 1.64 um
  strap, or a Metal2 rail of 2.0 um, holds only 2 of TopVia1.

The EM check (``make em``, ``bottomrail/em.py``) measures what each cell draws, from its built GDS,
at the places where its generator records a current (EM probes): the width of a wire across its
flow, the cuts of a via or contact array, the width of an rppd body, and each rail. The current of
a probe is the worst over the corners that the generator sizes with (1.15 mA for a tail). A probe
whose layer or shape is missing fails. The wires of a tail source are its collector node down from
the lower pair's emitters, its emitter, R_DEG and the foot of R_DEG. Every other wire is held to
80 %, the lower pair's collectors and the follower's path included.

A cell's current enters each rail at a few points (the foot of each R_DEG, the head of each load,
the collector of each follower). The check adds a cell's entries that lie within one strap pitch
of each other and holds the sum to what the rail carries, 1.92 mA. ``cml_ef_1`` draws 2.3 mA on
each rail, and its floorplan puts its two entries on each rail 16 um apart for that (``make em``
prints the entries and the window that holds them). The other row on a shared rail and the
neighbouring cells add to the same segment, and only the block's EM check can see them (design
review C1).

The kit's PCells draw bar contacts, one bar across each rppd head and each npn13G2 collector and
base. The specification gives its contact figure per square cut of 0.16 um and no figure for a
bar (ContBar), so we count a bar as the square cuts that fit in it at the least contact space
(0.34 um pitch). A 1.86 um bar of an R_DEG head then holds 6 cuts, 1.08 mA at the tail's 60 %,
under the 1.15 mA of a tail at res_bcs, and the 1.65 um collector bar of an Nx = 1 tail holds 5,
0.9 mA. These shortfalls, and those of the 1.5 um loads, are open rows of ``signoff/pending``
until the sizing study sets the tail's Nx, the resistor widths or the unit current. ``make em``
fails on any shortfall that the pending list does not name, and on a pending row that no
shortfall matches.

The VEE drop between the bias cell and a tail must stay under 5 mV, which keeps the tail current
within 2 % of its design value. The drop along VB counts in the same budget. VB is 0.2 um of
Metal3 (about 0.5 ohm per um) and carries about 1.7 uA of base current per tail, so a row's VB
must be fed at least every 380 um. Both are figures of the block and are checked there.

Pins and keep-out
-----------------

- Signal pins are Metal2 rectangles, 0.2 um by 0.84 um, centred on the x tracks at
  0.24 + 0.48 k um. The outermost track on each side carries no pin. A pin that carries a bias
  current is wider, so that enough Via1 fit under it (IREF of ``cml_bias``: 0.72 um, four Via1
  for 1.15 mA), and is still centred on its track.
- The block routes on tracks of 0.48 um in x and 0.42 um in y, both offset by half a pitch
  from the cell origin, so that a flipped cell keeps its pins on tracks.
- No cell metal above Metal1 lies within 1.44 um of the top and bottom edges (half the rail
  plus the wide-metal space of Metal2). The via stacks of the power grid can then land anywhere
  along the rails.
- VB is a pin of every cell that has a tail source. It runs the whole cell width, so abutted
  cells share it, and the block joins it across rows.

Taps and wells
--------------

Every cell has a ptap1 strip under VEE, drawn as one ptap1 of 0.48 um per site. The contacts of
every cell then lie on the same 0.48 um grid and two cells that share the VEE rail, flipped or
not, place their contacts on the same spots. The substrate (bn of every npn13G2 and rppd) is
VEE. The drc check of ``signoff run`` accepts these cells as placed between taps, so no separate
``cml_tap`` cell is needed.

No cell has an n-well yet. A cell that needs one (the p-type current turnaround of
``cml_drv_1``) keeps its NWell at least 0.9 um (half of NW.b1) inside its sides and out of the
rail band, tied to VCC by an ntap1 inside the cell.

Range check
-----------

The range that a generator states for a parameter, in its parameter text and in the PCell
dialog, is part of the cell's specification. Every value of every range draws with the other
parameters at their defaults, and the cell it gives is clean in the drc and lvs of ``signoff
run`` and in the EM check. The exceptions are the values of ``w_bleed`` and ``width`` under the
narrowest that the other parameters allow (below).

Where a range end did not fit, the cell grows:

- A wider lower pair or tail source (``nx_lower`` or ``nx_select`` with ``nx_tail``) moves the
  upper pairs right and apart until the lower row fits with 0.31 um between outlines. Each lower
  device stays centred under its pair, and the cell widens with both parameters together.
- A load too long for the space above the output bus hangs from 0.21 um under the cell top down
  beside the upper pairs, no lower than their outlines, and a riser over its body joins its foot
  to the bus (Metal1 on the out_n side, Metal2 on the out side). The column holds an rppd body of
  6.78 um, about 1,200 ohm at 1.5 um wide.

The other ends are narrowed to what draws and carries its current. Each parameter's text gives
its reason.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
     - Reason
   * - ``i_tail``
     - 0.2 to 0.9 mA
     - the collector bar of an Nx = 1 tail source holds five square cuts, 0.9 mA at the tail's
       60 %
   * - ``i_ref``
     - 0.2 to 1.2 mA
     - the collector bar of the Nx = 1 diode XQD1 holds five square cuts, 1.2 mA at 80 %
   * - ``r_load``
     - 133 to 1000 ohm
     - 133 ohm is the shortest rppd body (Rppd.e, 0.5 um) at 1.5 um wide
   * - ``w_load``
     - 1.32 to 4.0 um
     - a narrower body's contact bars hold three square cuts, less than the tail current at
       80 %
   * - ``r_deg``
     - 100 to 855 ohm (``cml_ef_1``: 850 ohm)
     - the shortest rppd body at 2 um wide, and the longest (6.33 um) that fits beside the lower
       row
   * - ``w_deg``
     - 1.66 to 4.0 um (``cml_bias`` and ``cml_ef_1``: 1.6 um)
     - a narrower body's contact bars hold four square cuts, less than the tail current at the
       tail's 60 %; the bias cell and the follower keep their old lower end, where their 1 mA
       is an open shortfall of ``signoff/pending``
   * - ``r_bleed``
     - 1850 to 5400 ohm
     - from 5405 to 5785 ohm the bleed current needs two contact cuts, and a bleed wide enough
       for them is too long for the cell height
   * - ``w_bleed``
     - 0 (narrowest) to 1.38 um
     - a wider bleed of 2500 ohm is too long for the cell height

``w_bleed`` and ``width`` are 0 for the narrowest bleed or cell that the other parameters allow,
and any other value must be at least that narrowest (a bleed of 0.98 um at the default 2500 ohm,
a latch of 32.64 um). The values between 0 and the narrowest are refused, so these two ranges
have a gap, which the parameter texts name.

Parameters that depend on each other say so in their text, and the error of a combination that
does not draw names both: ``nx_lower`` with ``nx_tail``, ``r_load`` with ``w_load``, ``r_deg``
with ``w_deg``, ``w_load`` and ``w_deg`` with the tail current, and ``w_bleed`` with ``r_bleed``.

A cell drawn with a parameter off its default is named after the parameters it changes, each
with its value and a point written as p (``cml_latch_1__nx_lower_10``,
``cml_latch_1__i_tail_0p9__r_load_1000``), so that two variants can sit in one GDS. At its
defaults a cell keeps the generator's name, which the routed block and ``signoff/cells.toml``
use. The sizing study (doc/sizing.rst) names the parameters of the drives.

The lvs of a variant needs a schematic of the same sizes. ``bottomrail/range_check.py`` holds a
map from each parameter to the schematic devices it sizes (Nx of an npn13G2, w and l of an rppd,
or none for a parameter that sizes only wires), and fails on a parameter that the map does not
name. The variant's schematic is the cell's own with those devices set and the subcircuit
renamed. At the defaults the map gives back each cell's schematic exactly. Signoff compares the
npn13G2 Nx and the device counts, and not the rppd bodies.

``make range-check`` runs ``python3 -m bottomrail.range_check --run-dir build/range``. It draws
each range end into ``build/range`` (GDS, LEF, EM probes and schematic), writes
``build/range/range.toml`` over the distinct cells, runs ``signoff run build/range/range.toml
--only drc,lvs``, and then the EM check of each cell, where a shortfall that an ``em:`` row of
``signoff/pending`` names for the generator stays open as it does at the defaults. It fails on
an end that does not draw and on any drc, lvs or EM failure, and writes the table below to
``build/range/range.rst``. The kit's deck counts the npn13G2 emitters of a whole run against
the 4000 of a chip (npn13G2.bR), so a longer list of cells is split into runs of at most 4000
emitters (``range-2.toml`` and on).

``--steps N`` adds every whole value inside each range and N - 1 evenly spaced values of each
other range. ``python3 -m bottomrail.range_check --run-dir build/range/inside --steps 20`` on the
working tree after 8b0362f took 614 values to 580 distinct cells in two signoff runs, in 8 minutes
of wall time. Every cell drawn was clean in drc, lvs and EM. The 17 values that did not draw are
the gaps that the parameter texts name: 14 of ``w_bleed`` under 0.98 um and ``width`` = 24 um of
the latch, the multiplexer and the follower, which is under each cell's narrowest. Three faults
that the range ends did not show were found this way, and are mended:

- a Metal3 notch (M3.b) under the head of an R_DEG whose head lies just above its emitter run,
  which is now joined at the full pad width;
- a Metal2 notch (M2.b) where an R_S foot of ``cml_ef_1`` ends just short of the NC wire, joined
  the same way;
- a wire 0.005 um narrower than drawn (an EM shortfall of ``cml_ef_1`` at ``i_pull`` = 0.418 mA),
  where a wire's centre lies off the grid and its two edges snapped apart. ``Wiring`` now snaps
  the lower edge and adds the width.

The default cells are unchanged by these repairs (their GDS compared shape by shape, their LEF
and EM probes line by line).

The range ends below are from ``make range-check`` on the working tree of the sizing step, which
took 33 s in signoff for 72 range ends and 58 distinct cells. The abutment, lef and pex checks and
the specification benches are not run on the variants, and the routed block holds the default
cells only.

===========  ================  ====  ====  ====  ====
Cell         Range end         Drew  drc   lvs   EM
===========  ================  ====  ====  ====  ====
cml_bias     nx_ref = 1        yes   pass  pass  pass
cml_bias     nx_ref = 10       yes   pass  pass  pass
cml_bias     nx_helper = 1     yes   pass  pass  pass
cml_bias     nx_helper = 10    yes   pass  pass  pass
cml_bias     i_ref = 0.2       yes   pass  pass  pass
cml_bias     i_ref = 1.2       yes   pass  pass  pass
cml_bias     r_deg = 100       yes   pass  pass  pass
cml_bias     r_deg = 855       yes   pass  pass  pass
cml_bias     w_deg = 1.6       yes   pass  pass  pass
cml_bias     w_deg = 4         yes   pass  pass  pass
cml_bias     r_bleed = 1850    yes   pass  pass  pass
cml_bias     r_bleed = 5400    yes   pass  pass  pass
cml_bias     w_bleed = 0       yes   pass  pass  pass
cml_bias     w_bleed = 1.38    yes   pass  pass  pass
cml_bias     width = 0         yes   pass  pass  pass
cml_bias     width = 480       yes   pass  pass  pass
cml_ef_1     nx_follower = 2   yes   pass  pass  pass
cml_ef_1     nx_follower = 10  yes   pass  pass  pass
cml_ef_1     nx_pull = 1       yes   pass  pass  pass
cml_ef_1     nx_pull = 10      yes   pass  pass  pass
cml_ef_1     i_pull = 0.2      yes   pass  pass  pass
cml_ef_1     i_pull = 1.29     yes   pass  pass  pass
cml_ef_1     r_shift = 390     yes   pass  pass  pass
cml_ef_1     r_shift = 1590    yes   pass  pass  pass
cml_ef_1     w_shift = 2       yes   pass  pass  pass
cml_ef_1     w_shift = 4       yes   pass  pass  pass
cml_ef_1     r_deg = 100       yes   pass  pass  pass
cml_ef_1     r_deg = 850       yes   pass  pass  pass
cml_ef_1     w_deg = 1.6       yes   pass  pass  pass
cml_ef_1     w_deg = 4         yes   pass  pass  pass
cml_ef_1     width = 0         yes   pass  pass  pass
cml_ef_1     width = 480       yes   pass  pass  pass
cml_latch_1  nx_lower = 1      yes   pass  pass  pass
cml_latch_1  nx_lower = 10     yes   pass  pass  pass
cml_latch_1  nx_track = 1      yes   pass  pass  pass
cml_latch_1  nx_track = 10     yes   pass  pass  pass
cml_latch_1  nx_latch = 1      yes   pass  pass  pass
cml_latch_1  nx_latch = 10     yes   pass  pass  pass
cml_latch_1  nx_tail = 1       yes   pass  pass  pass
cml_latch_1  nx_tail = 10      yes   pass  pass  pass
cml_latch_1  i_tail = 0.2      yes   pass  pass  pass
cml_latch_1  i_tail = 0.9      yes   pass  pass  pass
cml_latch_1  r_load = 133      yes   pass  pass  pass
cml_latch_1  r_load = 1000     yes   pass  pass  pass
cml_latch_1  w_load = 1.32     yes   pass  pass  pass
cml_latch_1  w_load = 4        yes   pass  pass  pass
cml_latch_1  r_deg = 100       yes   pass  pass  pass
cml_latch_1  r_deg = 855       yes   pass  pass  pass
cml_latch_1  w_deg = 1.66      yes   pass  pass  pass
cml_latch_1  w_deg = 4         yes   pass  pass  pass
cml_latch_1  width = 0         yes   pass  pass  pass
cml_latch_1  width = 480       yes   pass  pass  pass
cml_mux2_1   nx_select = 1     yes   pass  pass  pass
cml_mux2_1   nx_select = 10    yes   pass  pass  pass
cml_mux2_1   nx_d1 = 1         yes   pass  pass  pass
cml_mux2_1   nx_d1 = 10        yes   pass  pass  pass
cml_mux2_1   nx_d0 = 1         yes   pass  pass  pass
cml_mux2_1   nx_d0 = 10        yes   pass  pass  pass
cml_mux2_1   nx_tail = 1       yes   pass  pass  pass
cml_mux2_1   nx_tail = 10      yes   pass  pass  pass
cml_mux2_1   i_tail = 0.2      yes   pass  pass  pass
cml_mux2_1   i_tail = 0.9      yes   pass  pass  pass
cml_mux2_1   r_load = 133      yes   pass  pass  pass
cml_mux2_1   r_load = 1000     yes   pass  pass  pass
cml_mux2_1   w_load = 1.32     yes   pass  pass  pass
cml_mux2_1   w_load = 4        yes   pass  pass  pass
cml_mux2_1   r_deg = 100       yes   pass  pass  pass
cml_mux2_1   r_deg = 855       yes   pass  pass  pass
cml_mux2_1   w_deg = 1.66      yes   pass  pass  pass
cml_mux2_1   w_deg = 4         yes   pass  pass  pass
cml_mux2_1   width = 0         yes   pass  pass  pass
cml_mux2_1   width = 480       yes   pass  pass  pass
===========  ================  ====  ====  ====  ====
