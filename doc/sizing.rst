Sizing
======

The cells were first drawn at guessed sizes: Nx = 1 everywhere, tails of about 1 mA and a swing
of 200 mV per side. We re-size ``cml_latch_1`` for SG13G2 by the method of the 55 GHz divider
paper (Section 2, Figures 4 to 6, Table 1). The swing is chosen from R_C·I_TAIL first. Then the
tail current and the emitter count of the clock (lower), track and latch pairs are swept, one at
a time, against the 10 to 90 % rise time and the clock-feedthrough notch of a divide-by-2. Every
point is drawn by the generator, extracted by ``signoff extract`` and simulated at the tt and
slow corners of ``signoff/cells.toml``.

``make sizing`` runs the study (``bottomrail/sizing_study.py``) and writes the tables and plots of
this page into ``doc/sizing/``. It keeps each run folder under ``build/sizing/`` and reruns a
deck or a headroom bench only where it or a file it reads has changed.

The paper's swing
-----------------

The paper's Table 1 gives R_C = 37.5 ohm and I_TAIL = 4 mA, and 37.5 ohm x 4 mA = 150 mV, the
value its text states for ΔV = R_C·I_TAIL. The product and the text agree. It is a swing per
side, 300 mV peak to peak between Q and Q_N.

Here 150 mV is too small at the slow corner (2.85 V, 105 C, wcs). The divide-by-2 still divides
at 10 GHz, with 229 mV peak to peak between Q and Q_N, but with its clock held at the crossing
it does not self-oscillate, so the figure of merit has no value and the point is refused. The swing stays at 200 mV per side, as the plan started.

The bench
---------

The bench is ``bottomrail/sizing.py``. Two latches of the point form the divide-by-2 (the slave's
Q and Q_N fed back crossed to the master's D and D_N). Its output is loaded as in the paper by
a ``cml_ef_1`` and by the input pair of a third latch of the point, held tracking so that its
track pair conducts. All stand on one ``cml_bias`` fed by the IREF reference (``iref_ref`` of
``benches/iref.spice``). The library's own ``cml_bias`` and ``cml_ef_1`` are used as built.

.. list-table::
   :header-rows: 1

   * - Item
     - Setting
   * - clock
     - differential sine, 100 mV peak per side, common mode at L2 (VCC - 1.0 V)
   * - study clock
     - 10 GHz; rise, notch, swing and power are taken here
   * - corners
     - tt (3.0 V, 27 C, typ) and slow (2.85 V, 105 C, wcs) of ``signoff/cells.toml``
   * - netlists
     - ``signoff extract`` of each point's latch, with the other cells from ``make extract``
   * - transient
     - 1 ns to settle, then twelve output periods, largest step 0.5 ps, Gear integration, one
       ngspice thread per run

Gear integration is used because the trapezoidal rule stopped with a time step too small in some
clocked runs. A one-off comparison at the first default point, tt, 10 GHz, moved the rise time by
0.01 ps and the notch by 0.09 mV against the trapezoidal rule; that run is not kept.

Figures
-------

All figures are of Q - Q_N after the 1 ns of settling (``bottomrail/waveform.py``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - swing
     - the settled high level less the settled low level, the time-weighted medians of the
       samples above and below mid-range
   * - rise time
     - 10 to 90 % of the swing on each rising edge; the slowest edge counts
   * - notch
     - the paper's V_notch (its Figure 3): the deepest dip from the settled level toward the
       other level inside a plateau, which runs from the 90 % point after an edge to where the
       output leaves for the next edge; the deepest plateau counts
   * - self-oscillating frequency
     - twice the output frequency with both clock inputs held at the common mode
   * - divides
     - the output runs at half the clock within 1 % and swings at least 200 mV peak to peak, so
       that it switches a following pair fully
   * - full-swing limit
     - the highest clock of a ladder (the study clock, then 0.3 to 2.0 times the
       self-oscillating frequency in steps of 0.1, on a 0.1 GHz grid) up to which every clock
       of the ladder divides
   * - division limit
     - the highest clock of the same ladder up to which the output of every clock runs at half
       the clock within 1 %, whatever its swing (see Division limit; not a figure of the study)
   * - power
     - the mean current of the two divider latches from VCC times VCC; bias, follower and load
       latch are left out
   * - efficiency
     - self-oscillating frequency over power (GHz/mW)

At a swing of 200 mV the full-swing limit lies at 0.9 to 1.0 times the self-oscillating
frequency, at 150 mV at 0.6 times (tt), and at 250 and 300 mV above it. Past the full-swing
limit the divider still divides, at a smaller swing, up to its division limit.

Axes
----

.. list-table::
   :header-rows: 1

   * - Axis
     - Values
     - Generator parameters
   * - tail current I_TAIL
     - 0.4, 0.5, 0.6, 0.7 and 0.72 mA at tt
     - ``r_deg`` (below), ``i_tail`` = 1.25 I_TAIL for the wires
   * - swing
     - 150, 200, 250 and 300 mV
     - ``r_load`` = swing / I_TAIL
   * - clock pair
     - Nx 1, 2 and 3
     - ``nx_lower``
   * - track pair
     - Nx 1, 2 and 3
     - ``nx_track``
   * - latch pair
     - Nx 1, 2 and 3
     - ``nx_latch``

The base point is 0.7 mA, 200 mV and Nx = 1 throughout, and each axis moves one value from it.
The paper's order is kept in the choice (swing first, then current and sizes); the swing axis
runs at the base current.

The tail current is set by R_DEG against the shared VB. ``cml_bias`` runs its reference at
V_REF / 5 over 235 ohm, 0.98 mA, and a tail device of the same size at a lower current has a
V_BE lower by V_T ln(I_REF / I_TAIL), which its R_DEG takes too:

    R_DEG = (V_REF / 5 + V_T ln(I_REF / I_TAIL)) / I_TAIL

so 0.7 mA needs 341.0 ohm. The kit's device has a larger V_BE difference than V_T ln gives
(design review Z1), so the divider draws 0.724 mA at tt and 0.669 mA at slow at this point; the
tables give the tail current of every point at each corner.

The wires of a point are sized for ``i_tail`` = 1.25 I_TAIL, which covers the largest tail current
that the design review measured over the headroom bench's conditions with 100 mismatch samples
(0.866 mA at 0.7 mA, finding Z4). The axis stops at 0.72 mA because of the EM limits: 1.25 x
0.72 mA is 0.9 mA, which the collector bar of an Nx = 1 tail source (five square cuts at 60 %)
carries, and the load bars at 1.5 um (four cuts, 0.96 mA at 80 %) and the R_DEG bars at 2 um
(six cuts, 1.08 mA at 60 %) follow close behind. I_C,max of 3.5 mA per emitter is far above any point. Every point is drawn
and passes the EM check (``bottomrail/em.py``) with no open shortfall.

The window
----------

A point is eligible when, at both corners:

- it divides at the study clock;
- it self-oscillates;
- its rise time is at most 25 ps, a quarter of the output's half period at the study clock, so
  the divided clock's eye stays three quarters open;
- its notch is at most a tenth of its swing;
- it passes the EM check;
- it keeps the headroom margins below over every condition of the headroom bench.

.. list-table::
   :header-rows: 1

   * - Headroom row of the latch bench
     - Margin kept
   * - ``latch_on_vcb`` (the tail's V_CB at the clock crossing is the least)
     - 35 mV
   * - ``latch_on_vce``
     - 35 mV
   * - ``latch_off_vcb``, ``latch_off_veb``, ``bias_on_vce``, ``bias_on_vcb``
     - 0 (the rule)

The 35 mV answers finding H2 of the design review, where the tail's V_CB at the crossing had
about 1 mV of margin at the slow corner. Mismatch (30 samples in ``signoff/headroom.toml``)
took 30 mV of the V_CB margin and 23 mV of the V_CE margin at the old sizes. Each point's
margins come from the latch bench of ``signoff/headroom.toml`` run on that point's cells over
all 72 conditions (nine HBT and RES corners, -40 and 105 C, 2.85 and 3.15 V, both ends of
V_REF), without the mismatch samples.

Drive ``_1`` is the eligible point with the best efficiency at the slow corner. The study also
reports the eligible point with the highest self-oscillating frequency there, if it is faster
than ``_1``. That point is not a drive. A drive is a step in strength, about twice the tail
current of the one below, and no point of the axes is one.

Results
-------

``make sizing`` wrote the tables and the plots below, at the sizes of this page. The tables were
since edited by hand to what the generator now writes from the same data (the full-swing limit's
heading, and the chosen point without the 0.72 mA point), and their numbers are that run's. Each row
is one point at one corner. The V_CB and V_CE margins are the smallest of the latch bench of the
headroom configuration over its 72 conditions, so they are the same at both corners. A dash is a
figure that does not exist (no self-oscillation) or could not be measured (one headroom condition of
the 250 mV point whose operating point did not converge, which refuses the point).

.. include:: sizing/tables.rst

.. figure:: sizing/i_tail.png

   Rise, notch, self-oscillation and efficiency against the tail current (``make sizing``).

.. figure:: sizing/swing.png

   The same against the swing (``make sizing``).

.. figure:: sizing/nx_lower.png

   The same against Nx of the clock pair (``make sizing``).

.. figure:: sizing/nx_track.png

   The same against Nx of the track pair (``make sizing``).

.. figure:: sizing/nx_latch.png

   The same against Nx of the latch pair (``make sizing``).

What the axes show, against the paper's Figures 4 to 6:

- Tail current. From 0.4 to 0.72 mA the rise at slow falls from 27.5 to 23.4 ps and the
  self-oscillating frequency rises from 16.6 to 26.0 GHz, while the efficiency falls from 7.31 to
  6.64 GHz/mW and the notch grows from 0.7 to 5.7 mV. As in the paper's Figure 4, sharp edges
  need current and the notch grows with it. The rise limit refuses everything under 0.7 mA at
  slow (25.2 ps at 0.6 mA).
- Swing. A larger swing slows the edges (27.1 ps at 250 mV at slow) and at 300 mV breaks the
  tail's V_CB at the crossing (-14.9 mV of margin). 150 mV gives the sharpest edges but no
  self-oscillation at slow.
- Clock pair. More emitters sharpen the edges a little (23.7 to 21.8 ps at slow for Nx 1 to 3)
  and deepen the notch (5.5 to 12.7 mV), as the paper's Figure 5a shows. They also lower the
  clock pair's V_BE, which raises the tail's collector: the tail's V_CE margin falls from 43.9
  to 13.1 and -3.1 mV, so the headroom rule and not speed bounds this axis.
- Track pair. More emitters slow the edges (28.1 ps at Nx = 2, slow) and all but remove the
  notch. The paper found the opposite for the rise (its Figure 6a), at 4 mA and 4 um emitters; at
  0.7 mA one emitter of npn13G2 is already under the current of its peak f_T, and a second one
  halves the density and adds capacitance at the output.
- Latch pair. More emitters slow the edges (27.0 ps at Nx = 2, slow) with little effect on the
  notch, as in the paper's Figure 6b.

Drive ``_1`` is the base point, 0.7 mA and 200 mV with Nx = 1 throughout: 6.68 GHz/mW at slow, the
best of the eligible points. The only faster eligible point is 0.72 mA, 2 % faster at slow (26.0
against 25.5 GHz), which is no step in strength and so no drive. Everything under 0.7 mA is more
efficient but misses the rise limit, and the current axis stops at 0.72 mA for EM. The choice
keeps +61.1 mV on the tail's V_CB at the crossing and +43.9 mV on its V_CE over every condition
of the headroom bench, against the 35 mV that the window asks.

Re-sized cells
--------------

The library's cells take drive ``_1`` as their defaults. Only the tail, load and wire sizes of
the two-level stack change, so ``cml_latch_1`` and ``cml_mux2_1`` keep their outlines (32.64 um)
and ``signoff/cells.toml`` and the routed block pass as before.

.. list-table::
   :header-rows: 1

   * - Parameter of ``cml_latch_1`` and ``cml_mux2_1``
     - Before
     - Drive ``_1``
   * - ``i_tail`` (wire sizing)
     - 1.15 mA
     - 0.875 mA
   * - ``r_deg``
     - 235 ohm
     - 341.0 ohm
   * - ``r_load``
     - 200 ohm
     - 285.7 ohm
   * - ``nx_lower``, ``nx_track``, ``nx_latch``, ``nx_tail``
     - 1
     - 1

V_REF moves from 1.175 V to 1.15 V +-0.5 %, so that V_REF / 5, the drop of the bias cell's
reference, is 230 mV and lies inside the degeneration window of 0.21 to 0.24 V at both ends of
its tolerance (finding P3).

``cml_bias`` and ``cml_ef_1`` keep their sizes, with the reference and the follower pull-downs at
about 1 mA. Moving them to 0.7 mA with the tails was tried first. On the headroom bench the latch
tail's V_CE margin then fell from 52 to 12 mV and the beta helper's from 34 to 9 mV, and under
mismatch both broke the rule (-8.9 and -1.5 mV at hbt_bcs, res_wcs, 105 C, 3.15 V and the low end
of V_REF). A follower at a lower current raises the L2 clock level, and a reference at a lower
current lowers VB. Their EM shortfalls at 1 mA stay open in ``signoff/pending``.

The tails now run below the reference's current density, so each tail's degeneration drop is
V_REF / 5 plus V_T ln(I_REF / I_TAIL). On the schematic latch over the nine HBT and RES corners,
-40 to 105 C, 2.85 and 3.15 V and both ends of V_REF it is 240.4 to 253.8 mV (``benches/review/tail_drop.sh``), over the window's
top of 0.24 V. The window stood for the tail's V_CB at the clock crossing, which VB sets, and
the headroom bench measures that directly. The window is still open as review:P3 of
``signoff/pending``.

With the sized cells, ``signoff run signoff/headroom.toml`` passes every row:

.. list-table::
   :header-rows: 1

   * - Row
     - Before (mV)
     - Sized (mV)
   * - ``latch_on_vcb``
     - +42.0
     - +61.1
   * - ``latch_on_vce``
     - +52.1
     - +43.9
   * - ``bias_on_vce``
     - +33.5
     - +27.1
   * - ``latch_on_vcb_mismatch``
     - +12.2
     - +32.3
   * - ``latch_on_vce_mismatch``
     - +28.8
     - +22.1
   * - ``bias_on_vce_mismatch``
     - +23.0
     - +16.5

The headroom decks (``benches/headroom/``) gained a 10 Gohm shunt on every node: without it the
operating point of one of the 72 conditions failed at 105 C with the sized latch.

The latch and multiplexer EM shortfalls of the old sizes are gone (the tail collector bar, the
load bars and the R_DEG bars), and the generator ranges are narrowed so that every range end
passes the EM check with no open row: ``i_tail`` up to 0.9 mA, ``w_load`` from 1.32 um and
``w_deg`` from 1.66 um (doc/row.rst). ``nx_latch`` now runs from 1 to 10 as the other pairs do.

The 0.72 mA point (``i_tail`` 0.9 mA, ``r_deg`` 330.5 ohm, ``r_load`` 277.8 ohm) is only 2 %
faster than ``_1``, so it is no drive. The next drive, at about twice the tail current, needs
an Nx = 2 tail source and ``i_tail`` above 0.9 mA, which the present ``i_tail`` range does
not take. Drives stay in ``plan:drives`` of ``signoff/pending``.

Spec rows
---------

``signoff/cells.toml`` runs a divide-by-2 of the library's extracted cells on every landing, at tt
and slow, with the study's bench as two plain decks (``benches/sizing/divider_clock.cir`` and
``divider_free.cir``) and their figures from ``bottomrail/sizing_spec.py``. These limits are the
specification's from now on. The swing limit is the one every L1 output of the library must
reach.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Reason
     - tt
     - slow
   * - ``divider_divides``
     - 1
     - divides at 10 GHz
     - 1
     - 1
   * - ``divider_swing``
     - at least 300 mV
     - 150 mV per side, the paper's swing
     - 365.7 mV
     - 338.2 mV
   * - ``divider_rise``
     - at most 25 ps
     - the window's rise limit
     - 20.8 ps
     - 23.7 ps
   * - ``divider_notch``
     - at most 30 mV
     - a tenth of the swing limit
     - 10.9 mV
     - 5.5 mV
   * - ``divider_self_oscillation``
     - at least 24 GHz
     - the full-swing limit runs at about 0.9 times the self-oscillating frequency, so it
       stays over 20 GHz, twice the study clock
     - 32.3 GHz
     - 25.5 GHz

The figures are those of the final ``signoff run signoff/cells.toml`` on the sized cells, and
they equal the study's base point to the digits shown.

Division limit
--------------

The full-swing limit is where the divided output falls below 200 mV peak to peak, not where
division stops. Past it the divider still divides at a smaller swing, so we also give the
division limit, which takes the frequency ratio alone. ``bottomrail/sizing_spec.py`` prints it as
``division_ratio``, the clock frequency over the output frequency of Q - Q_N, beside ``divides``.
A clock divides by the ratio when the output runs at half the clock within 1 %.

The ladders ran on the spec rows' bench of the latch pair and on the same bench of one
``cml_dff_1`` (see The flip-flop), one corner at a time, with the study's ladder on each
divider's own self-oscillating frequency. There were four runs, one for each divider and corner,
of this form::

   signoff sim signoff/cells.toml divider_clock --corner tt -j 2 --at fclk=10.0G,12.9G,...,64.6G
   signoff sim signoff/cells.toml dff_divider_clock --corner slow -j 2 --at fclk=10.0G,12.1G,...,48.5G

The runs used a copy of ``signoff/cells.toml`` under another name, with the same cells,
extracted netlists and benches (``divider_clock``, ``divider_free``, ``dff_divider_clock``,
``dff_divider_free`` and ``limiter``), on the tree that commit f3b3db9 holds. Every run in this
section and the two below is of that tree. The ladders stand on the self-oscillating frequencies of the runs in The flip-flop:
32.319 and 25.462 GHz for the latch pair, and 30.536 and 24.265 GHz for the flip-flop, at tt and
slow.

.. list-table::
   :header-rows: 1

   * - Divider
     - Corner
     - Full-swing limit
     - Division limit
   * - latch pair
     - tt
     - 29.1 GHz (0.9 times)
     - 54.9 GHz (1.7 times)
   * - latch pair
     - slow
     - 22.9 GHz (0.9 times)
     - 25.5 GHz (1.0 times), 40.7 GHz if the 28.0 GHz step divides
   * - flip-flop
     - tt
     - 30.5 GHz (1.0 times)
     - 51.9 GHz (1.7 times)
   * - flip-flop
     - slow
     - 24.3 GHz (1.0 times)
     - 38.8 GHz (1.6 times)

Every clock of the four ladders below 1.0 times the self-oscillating frequency divides at full
swing. The latch pair's full-swing limits on this bench equal the study's. The flip-flop's ladder
stands on its own, lower self-oscillating frequency, so its steps fall on other clocks. Linear
between the steps, the swing falls through 200 mV at 32.0 GHz for both dividers at tt, and at
25.0 GHz (latch pair) and 24.8 GHz (flip-flop) at slow, so the flip-flop's higher full-swing
limit at tt comes from where its steps fall. From 1.0 to 2.0 times the self-oscillating
frequency the ladders gave:

.. list-table::
   :header-rows: 1

   * - Times
     - Latch pair, tt
     - Latch pair, slow
     - Flip-flop, tt
     - Flip-flop, slow
   * - 1.0
     - 32.3 GHz: 2.0000, 198.3 mV
     - 25.5 GHz: 2.0000, 196.1 mV
     - 30.5 GHz: 2.0000, 207.9 mV
     - 24.3 GHz: 2.0000, 203.7 mV
   * - 1.1
     - 35.6 GHz: 2.0000, 182.9 mV
     - 28.0 GHz: no result
     - 33.6 GHz: 2.0000, 191.4 mV
     - 26.7 GHz: 2.0000, 186.2 mV
   * - 1.2
     - 38.8 GHz: 2.0000, 168.9 mV
     - 30.6 GHz: 2.0000, 162.6 mV
     - 36.6 GHz: 2.0000, 177.1 mV
     - 29.1 GHz: 2.0000, 169.1 mV
   * - 1.3
     - 42.0 GHz: 2.0000, 155.3 mV
     - 33.1 GHz: 2.0000, 145.2 mV
     - 39.7 GHz: 2.0000, 163.2 mV
     - 31.5 GHz: 2.0000, 150.4 mV
   * - 1.4
     - 45.2 GHz: 2.0000, 141.1 mV
     - 35.6 GHz: 2.0000, 125.4 mV
     - 42.8 GHz: 2.0000, 148.3 mV
     - 34.0 GHz: 2.0000, 129.6 mV
   * - 1.5
     - 48.5 GHz: 2.0000, 126.5 mV
     - 38.2 GHz: 2.0000, 98.9 mV
     - 45.8 GHz: 2.0000, 131.9 mV
     - 36.4 GHz: 2.0000, 103.8 mV
   * - 1.6
     - 51.7 GHz: 2.0000, 110.0 mV
     - 40.7 GHz: 1.9998, 58.0 mV
     - 48.9 GHz: 2.0000, 116.0 mV
     - 38.8 GHz: 1.9999, 63.7 mV
   * - 1.7
     - 54.9 GHz: 2.0000, 89.2 mV
     - 43.3 GHz: 2.6773, 42.8 mV
     - 51.9 GHz: 2.0000, 95.5 mV
     - 41.3 GHz: 2.6152, 43.5 mV
   * - 1.8
     - 58.2 GHz: 2.8511, 69.0 mV
     - 45.8 GHz: 2.9771, 56.1 mV
     - 55.0 GHz: 2.2020, 71.0 mV
     - 43.7 GHz: 2.9739, 51.7 mV
   * - 1.9
     - 61.4 GHz: 3.1343, 81.8 mV
     - 48.4 GHz: 3.1775, 53.4 mV
     - 58.0 GHz: 3.1295, 84.3 mV
     - 46.1 GHz: 3.2720, 55.0 mV
   * - 2.0
     - 64.6 GHz: 3.3532, 87.0 mV
     - 50.9 GHz: 3.4881, 57.2 mV
     - 61.1 GHz: 3.3223, 90.1 mV
     - 48.5 GHz: 3.4130, 56.4 mV

Each entry is the clock, ``division_ratio`` and ``swing_mv``. At 55.0 GHz the flip-flop's
post script failed on the edges and the notch, whose thresholds the 71 mV output does not pass,
after printing the ratio and the swing. The limit does not rest on that step.

At slow, the latch pair's 28.0 GHz step stopped in ngspice with a time step too small at the
last time point of its window (1.857 ns), and stopped the same way with ``reltol=1e-4`` among the
configuration's ngspice options. That step has no result, so the division limit there is
25.5 GHz. The clocks of 27.9 and 28.1 GHz, off the
ladder, divide at a ratio of 2.0000 (180.5 and 179.1 mV), and every step from 30.6 to 40.7 GHz
divides by the ratio, so the limit is 40.7 GHz if the 28.0 GHz step runs and divides.

The datasheets' maximum rate is neither limit. It is a data rate of the cell's data arc from
``make lib``: a 1010 pattern on D with 5 ps edges and 4 fF on each output, at the rate where Q
keeps 80 % of its static swing (Characterisation, section Maximum rate). The two limits above
are clock frequencies of a divide-by-2.

Checks of the figures
---------------------

Rise time and notch are not re-simulated by signoff, so each is compared once with a second
calculation (``python3 -m bottomrail.sizing --check NAME``), at tt and 10 GHz on the sized cells.
The figures below are from those four runs after the last sizing change.

.. list-table::
   :header-rows: 1

   * - Check
     - Second calculation
     - Result
   * - ``rise-tracking``
     - 2.2 R_out C_out, with C_out from the AC admittance of Q and Q_N driven in opposite phase
       at the slave's tracking, balanced operating point
     - C_out 42.3 fF, R_out 271 ohm, 25.2 ps against a Q rise of 22.7 ps: ratio 0.90 (bounds
       0.6 to 1.4); at slow the holding master settles at its balanced point in this deck, so the
       check cannot run there
   * - ``rise``
     - the same with C_out at the holding point and Q probed alone
     - C_out 20.9 fF, 13.2 ps against 22.7 ps: ratio 1.73 (bounds 0.6 to 1.6), a listed miss
   * - ``notch-trough``
     - the divider's high level less the held run's lowest point after the slave's
       track-to-hold crossing, with the slave's data held while its clock switches
     - 182.7 mV less 176.2 mV, 6.5 mV against a notch of 10.9 mV: ratio 1.68 (bounds 0.5 to
       2); at slow the held trough (173.8 mV) lies above the divider's level (168.8 mV), a
       listed miss
   * - ``notch``
     - the held run's deepest dip from its own settled level
     - 31.1 mV against 10.9 mV: ratio 0.35 (bounds 0.5 to 2), a listed miss

The holding point gives half the capacitance of the edge, where the slave tracks and the output
passes through balance. The divided output at 10 GHz never settles inside a plateau, so its
notch is taken from a level 24 mV under the held run's (182.7 against 207.2 mV), which the
``notch`` check does not see.
The trough check catches a doubled or halved feedthrough, a doubled notch and a swapped edge,
but not a halved notch. The misses stay in ``tests/test_sizing.py`` as expected failures and in
``study:sizing:checks`` of ``signoff/pending``.

The figure code (``bottomrail/waveform.py``, ``bottomrail/sizing_spec.py``) has its own short
tests: waveforms just past each threshold, a clock-to-output ratio just inside and just outside
1 % on either side of 2, rises and falls in both orders, an output that does not divide, an
output at the clock's frequency, and missing or garbled ngspice output, which must fail.

The flip-flop
-------------

``cml_dff_1`` holds a master and a slave latch at the sizes of drive ``_1``. Its divide-by-2
(``benches/dff/divider_clock.cir`` and ``divider_free.cir``) is the spec rows' bench with one
extracted ``cml_dff_1`` in place of the two latches, Q_N fed back to D, and the same clock, load
and limits.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Latch pair, tt
     - Flip-flop, tt
     - Latch pair, slow
     - Flip-flop, slow
   * - divides
     - 1
     - 1
     - 1
     - 1
     - 1
   * - swing (mV)
     - at least 300
     - 365.7
     - 368.1
     - 338.2
     - 339.4
   * - rise (ps)
     - at most 25
     - 20.77
     - 21.14
     - 23.68
     - 23.98
   * - fall (ps)
     -
     - 20.74
     - 21.09
     - 23.71
     - 23.99
   * - notch (mV)
     - at most 30
     - 10.9
     - 11.3
     - 5.5
     - 5.4
   * - self-oscillating frequency (GHz)
     - at least 24
     - 32.32
     - 30.54
     - 25.46
     - 24.27
   * - power (mW)
     -
     - 4.347
     - 4.347
     - 3.811
     - 3.811

The figures are from ``signoff sim`` of the four benches at each corner, with a scratch
configuration holding the same cells and benches as ``signoff/cells.toml``. In the
latch pair's bench the master and slave are joined by the deck's own nets, with no wiring, while
the flip-flop's master-to-slave links (MQ and MQ_N) carry 8.0 and 9.7 fF of extracted wiring.
The flip-flop self-oscillates 5.5 % slower than the latch pair at tt and 4.7 % slower at slow,
and it meets every limit. At slow it keeps only 1.1 % on the 24 GHz self-oscillation limit and
1.0 ps on the 25 ps rise limit.

The limiter chain
-----------------

A static divider clocked by a slow sine of small amplitude self-oscillates while the input dwells
near its crossing, and one ``cml_buf_1`` has too little gain to cure it (design review, findings H1
and P2). The demonstrator's clock path therefore gets a chain of ``cml_buf_1`` before its clock
follower. ``benches/limiter/chain.cir`` feeds a 2 GHz sine of 100 mV peak per line, at VCC - 0.15 V
where the termination holds its lines, into chains of 0 to 3 ``cml_buf_1``, each before a
``cml_ef_1`` and a ``cml_dff_1`` divide-by-2, with a bias cell for each chain.
``bottomrail/limiter_spec.py`` prints ``divides_0`` to ``divides_3`` and ``stages``, the least chain
from which every longer one divides.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``divides_0`` to ``divides_3``
     - ``stages``
     - Dip after 0, 1, 2 and 3 stages (mV)
   * - tt
     - 1, 1, 1, 1
     - 0
     - 154, 55, 48, 56
   * - slow
     - 0, 1, 1, 1
     - 1
     - none, 71, 36, 44

The runs are ``signoff sim signoff/cells.toml limiter --corner tt -j 2`` and the same with
``--corner slow``. The dip is the notch of ``bottomrail/waveform.py`` on each chain's Q - Q_N in
the same runs' waveforms, a dip toward the other level at the input crossing inside every
plateau. Without a stage the slow divider's output runs at twice the input frequency instead of
half, and it does not settle between edges.

The demonstrator will take two stages, one more than the slow corner needs. One stage is the least
that divides at slow, at the one input of this bench, and its output still dips by 71 mV inside
every plateau, so one stage shows no margin for a lower input frequency or amplitude. A second stage
halves the dip at slow and a third does not lower it further. With two stages a 0.2 GHz sine of
100 mV peak per line is not divided at tt or slow, so the stated range begins above 0.2 GHz (the
same runs with ``--at fin=0.2G``: counted on their waveforms after the first 1.5 ns, Q - Q_N of the
two-stage chain crosses zero 1.5 times as often as the input at tt and 2.5 times at slow, against
0.5 for a divide-by-2). The dips of 36 to 56 mV after two and three stages are over the 30 mV notch
limit of the spec rows, which holds for the 10 GHz sine clock, and no limit is set for a limited
clock yet. The stated input range, low end included, still comes from the demonstrator benches at
both corners.

Run time
--------

A first run of ``make sizing SIZING_CORES=8`` on the sized library took 886 s of wall time and
81 minutes of CPU (4668 s user, 211 s system): 14 points, 420 divide-by-2 decks and 14 headroom
benches of 72 conditions each. On two cores that is about 41 minutes, so the study is not a CI
stage, and doc/ci_budget.rst gives its time. A second run that finds every deck and bench
unchanged redraws and re-extracts the points only, in under a minute. The spec rows of
``signoff/cells.toml`` take 36 s of wall time on two cores within ``signoff run``.
