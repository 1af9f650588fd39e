Design review
=============

The plan was changed after its first design review, in which three reviewers read the
requirements and the plan side by side. We keep its findings here with the test or run that
covers each, or the step of the plan that will. Later reviews are added below, in the same form.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 26 26

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A plain beta-helper mirror in ``cml_bias`` puts two V_BE (1.58 to 1.86 V) across the
       reference and VCC - VB (1.72 to 2.16 V) across the helper, both at full current.
     - high
     - A diode-connected npn13G2 between IREF and the reference collector, another in the
       helper's collector, and a bleed from VB. Drawn in ``cml_bias`` (XQD1, XQD2, XRBLEED).
     - The headroom bench, ``signoff/headroom.toml`` (rows ``bias_on_vce`` and
       ``bias_on_vcb``), on the extracted cell on a reduced grid of corners, temperatures and
       supplies that a full-grid run shows to hold every row's least (doc/headroom.rst)
       (doc/headroom.rst).
   * - R2
     - The demonstrator fed L1 outputs into L2 inputs (first divider into the second divider's
       clock, the mux into the driver), so the clock pair saw V_CB of about -0.8 V and the tail
       1.93 to 2.16 V.
     - high
     - A ``cml_ef_1`` between every L1 output and L2 input, and a level check on the block
       netlist.
     - The level check, ``bottomrail/levels.py``, with mis-wired netlists in
       tests/cases/levels/ that must fail (``tests/test_levels.py``). The headroom bench on the
       demonstrator comes with step 7 (pending).
   * - R3
     - A two-level ``cml_buf_1`` breaks 1.4 V with either input level, and the driver with L2
       inputs reaches 1.48 V at -40 C with a 0.4 V swing.
     - high
     - ``cml_buf_1`` takes L1 inputs with a diode below the pair. ``cml_drv_1`` is a
       degenerated cascode pair as in the 55 GHz divider paper, Section 3.
     - The headroom bench of ``signoff/headroom.toml`` gains both cells when they are drawn
       (step 6, pending). Its latch and multiplexer rows already show the two-level stack with
       L2 clocks from ``cml_ef_1`` inside the rule.
   * - R4
     - A driver tail on the shared VB cannot be turned off without loading VB. A 210 ohm
       resistor holding its base low draws 4.1 mA and every other tail loses about 38 %.
     - high
     - The driver's tail has its own degenerated mirror, fed by a small current from one device
       on VB, and EN steers that current to VCC. See also case 3 of the second review.
     - The EN toggle bench bounding the VB step and a neighbouring tail (step 6, pending).
   * - R5
     - A diode level shift under the ``cml_ef_1`` follower has no operating point, because the
       diode's V_BE falls 140 mV from cold to hot.
     - high
     - A level-shift resistor ratioed to R_DEG, with V_S + I*R_DEG in 0.96 to 1.09 V. See also
       case 2 of the second review.
     - The headroom bench on the extracted ``cml_ef_1`` (rows ``ef_on_vce`` and
       ``ef_on_vcb``) over every HBT and RES corner, both temperatures and supplies, in the
       full-grid run that shows the bench's reduced grid safe (doc/headroom.rst).
   * - R6
     - The tail's V_CE at 3.15 V and high temperature closed by 0 to 55 mV, bcs was never run,
       and self-heating took the junction past the model's 125 C at a 125 C ambient.
     - high
     - I_TAIL*R_DEG = 250 mV (window 0.21 to 0.26 V, later 0.21 to 0.24 V by finding P3),
       headroom rows at bcs, ambient to 105 C.
       Both cells are drawn with 235 ohm at 1 mA, inside the window, because of finding C2
       below.
     - The headroom bench at every HBT corner, bcs included, in its full-grid run, and on the
       reduced grid that run shows safe in CI, and doc/headroom.rst, which restates the hand table
       with self-heated V_BE from the run.
   * - R7
     - With the upset study and the demonstrator benches, CI would end at 65 to 74 minutes on
       two cores.
     - high
     - Critical charge at I_U only in CI, the full curves by ``make upset``, configurations run
       side by side, six demonstrator runs per corner.
     - doc/ci_budget.rst, measured under ``taskset -c 0,1`` and renewed by every issue that adds
       a stage.
   * - R8
     - A pad line terminated to VCC puts the clock buffer's base above VCC. At 0 dBm per line
       V_CB = -0.32 V, and the first divider's tail reaches 1.37 V plus the amplitude.
     - medium
     - ``cml_term50`` returns its resistors through a centre node about 150 mV below VCC. The
       input range is stated up to about -4 dBm per line.
     - The headroom bench on the demonstrator at the top input amplitude (step 7, pending).
   * - R9
     - The kit's EM figures hold for 105 C. Used at a 125 C ambient they allow 1.7 to 2 times
       the lifetime current.
     - medium
     - Ambient to 105 C, every wire at 80 % of the figures and a tail's wires at 60 %. The
       generators size their wires and cuts from these shares (``row.em_current``,
       ``tail.tail_wire_width``), and the rail width and strap pitch follow from them
       (doc/row.rst).
     - The EM check, ``bottomrail/em.py`` (``make em``), on every cell's built GDS, with the
       cases of ``tests/test_em.py`` just past each limit. ``tests/test_row.py`` checks the
       shares and the strap pitch by hand values.
   * - R10
     - The platform's routing tracks miss the row template's grid, so most pins fall off-track
       and routing slows about threefold.
     - low
     - The block script calls ``make_tracks`` with 0.48 um in x and 0.42 um in y on Metal1 to
       Metal5. The row template puts every pin on these tracks (doc/row.rst).
     - ``tests/test_row.py`` checks every pin against the tracks. The floorplan step of the
       routed block (``block/floorplan.tcl``, run by ``make block``) makes these tracks, and the
       routed check of ``signoff run signoff/cells.toml`` passes on the result. The flow's time
       is in doc/ci_budget.rst.

Second review of the plan
-------------------------

Three cases were found by reading the plan and the specification, without simulation. We ran the
shortest simulation that shows each, at schematic level with the kit's models, in
``benches/review/`` (``make review-study``, or ``python3 benches/review/run.py --run-dir
build/review --study N``). All three held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 26 26

   * - Case
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - IREF was only "current into the cell". With a fixed IREF the mirror fixes the tail current,
       so every I*R drop follows the rppd sheet. Study 2 gives 216, 236 and 256 mV of
       degeneration at res_bcs, res_typ and res_wcs (-8.4 % to +8.4 %, less than the sheet's
       10 % because the rppd heads do not follow it).
     - high
     - IREF is 1.175 V across five rppd of the R_DEG geometry in series, so the drop is
       V_REF / 5 = 235 mV at every resistor corner. Study 2 gives 236.5, 236.4 and 236.4 mV.
       The definition is in cells/cml_bias/datasheet.rst and in the bias fixture of
       ``signoff/cells.toml``.
     - Study 2, and the headroom bench, whose full grid holds every RES corner with every HBT
       corner (its CI grid keeps the corners that hold each row's least).
   * - 2
     - The window of V_S + I*R_DEG for the ``cml_ef_1`` pull-down assumes L1 inputs. Driven from
       the pads (VCC - 0.35 V to VCC + 0.05 V), no level shift keeps separate pull-downs inside
       the rule. Study 3 finds no window, the best V_S missing by 22 mV.
     - high
     - Join the two pull-down collectors below their R_S, so they see the pair's mean level.
       Study 3 then gives a window of 0.830 to 1.132 V for L1 and pad inputs together, over
       every HBT and RES corner, both supplies and both temperatures.
     - Study 3. ``cml_ef_1`` is drawn with joined collectors and V_S + I*R_DEG = 1.0 V, and
       the headroom bench's rows ``ef_on_vce`` and ``ef_on_vcb`` hold it on the extracted
       cell.
   * - 3
     - A device on VB sinks current, but the driver's npn mirror needs current pushed into it,
       and the plan draws only npn13G2, resistors and taps. Study 4 with the VB device feeding
       the npn mirror directly gives no driver current and saturates the feed device.
     - high
     - An sg13_hv_pmos mirror turns the fed current round inside ``cml_drv_1``. The row
       template reserves a place for its NWell (doc/row.rst). Study 4 gives 7.5 to 8.1 mA with
       EN high, under 0.13 uA with EN low, and a VB step of at most 1 uV.
     - Study 4, and the EN toggle bench with the cell (step 6, pending as review:case3).

Study 1 also compared the hand values of the plan with the model. At 1 mA and V_CE = 1.2 V one
npn13G2 heats itself by 13.6 K (the hand estimate was about 18 K), and its self-heated V_BE at 105 C is
0.812 V at typ, where the hand table uses 0.79 V. doc/headroom.rst (step 2) will restate the
table with the simulated values.

Review of the first step's changes
----------------------------------

The row template and the first two cells changed the plan in nine places: the two-row floorplan
and 16.8 um height, the rails and strap pitch, the keep-out of the rail band, the tap strip, the
VB line and pins, the bias cell, the IREF definition, the n-well policy and the EM sizing. One
reviewer who had no part in them read the requirements, the plan and these changes, ran its own
operating points and the kit's KLayout LVS on small layouts, and found the cases below. It found
the floorplan pitches, the keep-out, the track grid, the bias topology and the n-well policy
sound.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 26 26

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The strap pitch assumed each cell's current spread over its width. It enters the rail at
       a few contacts, so a bias cell and a latch facing each other across a shared VEE rail,
       with their contacts next to one strap, put 2.12 mA (2.35 mA at res_bcs and -40 C) into a
       segment whose limit is 1.92 mA. Those figures come from the reviewer's own rail model and
       cannot be rerun here. The review study now gives the two cells' VEE current together as
       2.458 mA at typical and 2.721 mA at res_bcs and -40 C, with the 2.5 kohm bleed of C5.
     - medium
     - The strap pitch is set by the whole current of both rows over one full pitch:
       1.92 mA / (2 x 0.08 mA/um) = 12 um. A cell drawing more than 1.92 mA from one rail gets
       a supply pin of its own (``cml_drv_1``).
     - ``tests/test_row.py`` (the bound by hand). The block EM check, ``make block-em``, with the
       real rail entries of both rows on the routed block (doc/block.rst), and its case of two
       bias cells facing across a VEE rail, which fails at 1.927 mA in the solve with the hot
       rail and typical vias (2.791 mA with ideal stacks)
       (``tests/test_block_em.py``).
   * - C2
     - With a balanced clock the tail's collector dips by about 80 mV. At 250 mV of degeneration
       its V_CB reaches -0.310 V at hbt_wcs, res_bcs, -40 C and 2.85 V, under the -0.3 V floor.
       An earlier run of study 1, with R_DEG = 250 ohm and a fixed IREF, gave -0.313 V at
       hbt_wcs, res_wcs.
     - medium
     - The degeneration drop is 235 mV (R_DEG = 235 ohm at 1 mA), inside the window of 0.21 to
       0.24 V (finding P3). Study 1 now gives a smallest tail V_CB margin of +14 mV at the crossing
       (hbt_wcs, res_bcs, -40 C, 2.85 V) at V_REF 1.175 V, +13 mV at the top of its tolerance,
       and +76 mV in the logic states.
     - Study 1, and the headroom bench, whose sweep passes through every clock crossing at
       every RES corner (row ``latch_on_vcb``).
   * - C3
     - The 1.2 V source was not defined, and with a plain rppd of 1.2 kohm the drop still
       spread over 247 to 257 mV because the rppd heads do not follow the sheet. A source 1.2 %
       high would leave the window. The reviewer's figures assumed R_DEG = 250 ohm and cannot be
       rerun here. Study 2 now holds the same reference as a case: with today's 235 ohm R_DEG it
       gives 231.8 to 242.3 mV over all corners (246.6 to 257.8 mV scaled to 250 ohm).
     - medium
     - R_REF is five units of the R_DEG geometry, so the drop is V_REF / 5 whatever the sheet
       and the heads. The source must hold its current with V(IREF) up to 2.1 V at 2.85 V
       (cells/cml_bias/datasheet.rst).
     - Study 2 (233.3 to 239.7 mV over all corners at V_REF 1.175 V). V_REF is 1.175 V +-0.5 %,
       and study 1 and the headroom bench run at both ends (doc/headroom.rst). At the top of
       V_REF, 105 C and 3.15 V, study 1 reaches 240.9 mV, over the window (pending as
       review:P3).
   * - C4
     - Abutted ptap1 strips merge in the kit's KLayout LVS into one device, whose area and
       perimeter differ from the parts, so the reviewer's test layouts failed that LVS.
     - medium
     - None yet. The lvs, abutment and routed checks of ``signoff run signoff/cells.toml`` and
       the lvs of ``signoff/demo.toml`` treat ptap1 as a wire and pass on the routed block, whose
       cells abut. The kit's KLayout LVS fails on the block and also on ``cml_latch_1`` alone,
       because it extracts the ptap1 strips as a device that the schematics do not hold.
     - Open, pending as review:C4.
   * - C5
     - The beta helper had 14 to 17 mV of V_CE margin at hbt_bcs, 105 C and 3.15 V, because
       the 5 kohm bleed left it only about 0.2 mA.
     - low
     - Bleed of 2.5 kohm (about 0.45 mA). Study 1 now gives +35 mV at V_REF 1.175 V and +34 mV
       at the bottom of its tolerance. The bias cell widens to
       21.6 um to keep its larger current at the row density.
     - Study 1, and the headroom bench on ``cml_bias`` (step 2).
   * - C6
     - The end of a row is fed from one side only, so its last rail segment can carry twice the
       current that the pitch allows.
     - low
     - A strap or a core-ring tie within half a strap pitch (6 um) of every row end
       (doc/row.rst).
     - The block EM check (``make block-em``) requires a feed point within 6 um of every rail
       end. The routed block's farthest end is 5.72 um away. Cases just inside and just past
       the limit are in ``tests/test_block_em.py``.
   * - C7
     - Each strap's via stack collects up to 3.84 mA and needs at least 12 cuts on every level,
       and the EM list had no TopVia1 figure.
     - low
     - Straps on TopMetal1 at 2.48 um, which hold 25 cuts of each of Via1 to Via4 and 4 of
       TopVia1 over a 2.4 um rail. The 1.64 um first planned holds only 2 of TopVia1, 2.24 mA
       at 80 %, which an earlier four-row placement of the block exceeded at one stack
       (3.11 mA). The TopVia1 figure is in the EM check (doc/row.rst, doc/block.rst).
     - The block EM check counts the cuts of every level of every stack from the routed DEF
       and holds them to the current that flows into the stack (``make block-em``).
   * - C8
     - VB is thin Metal3 (about 0.5 ohm per um) and carries about 1.7 uA of base current per
       tail, so fed from one end it loses 5 mV in about 380 um.
     - low
     - The VB drop counts with the VEE drop in the 5 mV budget, and each row's VB is fed at
       least every 380 um (doc/row.rst).
     - The block EM check computes the VEE drop (3.03 mV at most on the routed block, finding
       B3). The VB drop is open, pending as review:C8.
   * - C9
     - With IREF following 1/R of rppd, the tail carries up to 1.114 mA at res_bcs (study 1, at
       hbt_bcs, 105 C and 3.15 V, and 1.119 mA at the top of V_REF), so wires sized for 1 mA at
       60 % run at 67 %. The study does not go below -40 C or above 105 C.
     - low
     - The generators size tail wires for 1.15 mA, and the bias cell's width follows its
       res_bcs current.
     - ``tests/test_generators.py`` (the width for the current), and the EM check at the
       generators' 1.15 mA.

The drop and the swing of study 1 agree with hand values. At hbt_typ, 27 C and 3.0 V the drop
is 236.4 mV against V_REF / 5 = 235 mV, and the swing at res_typ is 192 to 202 mV against
R_C x I_TAIL = 200.3 ohm x 1.0 mA = 200 mV.

Review of the first built cells
-------------------------------

After the first two cells landed, their extracted netlists were simulated and the project's own
tests were probed with small planted bugs. A second reviewer then read the plan changes that
followed, with a schematic sketch of the limiter. The figures below are those reviews' own and
come from decks that are not part of the project.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 26 26

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - A static divide-by-2 of two extracted ``cml_latch_1``, clocked by a 200 mV peak sine,
       self-oscillates while the sine dwells near its crossing, and divides only above about
       2.5 GHz at tt (2.75 GHz slow). A 400 mV sine halves that frequency, so the input's slew
       rate sets it.
     - high
     - The demonstrator's clock path gains a limiter after ``cml_term50``, and its stated input
       range includes the low end.
     - The demonstrator benches at the lowest stated frequency and amplitude, both corners
       (pending in the demonstrator's row, plan:config:demo).
   * - H2
     - The tail's V_CB at the clock crossing had about 1 mV of margin to -0.3 V on the
       extracted latch at the slow corner.
     - medium
     - The sizing study keeps every chosen point inside the headroom rule with a stated margin.
     - The headroom bench's tail rows on extracted netlists (doc/headroom.rst), and the sizing
       study, which keeps 35 mV on the latch's V_CB and V_CE rows at every point it chooses
       (+61.1 mV at the sized latch, doc/sizing.rst). Mismatch is left out of that window
       (finding Z3).
   * - H3
     - 16 of the 36 range ends that the generators and the PCell dialog state did not draw.
     - medium
     - Every stated range draws at both ends, or is narrowed with its reason.
     - ``tests/test_generators.py`` draws every range end, and ``make range-check`` runs drc and
       lvs on the extremes (doc/row.rst).
   * - H4
     - 16 of 21 small planted bugs in the project's own checks left every test passing.
     - medium
     - A case just past each limit of each check.
     - The cases of the review-repair step, in ``tests/`` (each named in the step's closing
       note), and a probe of planted bugs at each later review.
   * - P1
     - ``cml_buf_1`` with a diode below its pair, driven from ``cml_term50`` at VCC - 0.15 V, has a
       tail V_CB of -0.341 V at the input crossing at hbt_wcs, res_bcs, -40 C and 2.85 V.
     - high
     - A level-shift resistor ratioed to R_DEG below the pair, with V_S about 0.85 V at I_U
       (0.80 to 0.90 V passed every corner).
     - The headroom bench on ``cml_buf_1`` with inputs at the termination's level (pending in
       its cell row).
   * - P2
     - One ``cml_buf_1`` has a gain of only 2.0 to 2.75 at the crossing, too little to cure H1.
     - high
     - The limiter is a chain of ``cml_buf_1`` stages, or a buffer with hysteresis, sized to the
       slope needed at the lowest stated frequency and amplitude.
     - The demonstrator benches at the low end of the stated range (pending in the
       demonstrator's row).
   * - P3
     - The degeneration window's top of 0.26 V was too high. On the schematic latch at hbt_wcs,
       res_bcs, -40 C and 2.85 V the tail's V_CB at the crossing reaches -0.300 V at a 243 mV
       drop.
     - medium
     - The window is 0.21 to 0.24 V, and V_REF's tolerance lies inside it.
     - The review study's window check (``benches/review/run.py``, which fails outside the
       window), and the headroom bench at both ends of V_REF on extracted netlists. V_REF is now
       1.15 V, but the sized tails drop more than V_REF / 5 (finding Z1), so the window is open
       again as review:P3.

Review of the second step's changes
-----------------------------------

The second step drew ``cml_ef_1`` (joined pull-down collectors, V_S + I*R_DEG = 1.0 V) and
``cml_mux2_1``, set V_REF to 1.175 V +-0.5 %, added the headroom bench over every HBT and RES
corner, the level check and the EM check. One reviewer who had no part in these changes read the
requirements, the plan and a summary of the changes, not the code, and ran its own schematic decks
with the kit's models over the bench's 72 conditions. Its margins agreed with the bench's on the
extracted cells to 1 mV. It found the joined collectors, the follower as an L2 driver, the bias
cell with up to 80 tails on VB and the degeneration drop sound. The reviewer's own figures below
(mismatch spread, transient dips, VB bounce, swing sweep) come from its decks, which are not part
of the project and cannot be rerun from it. The figures of the fixes name the rows that made them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 26 26

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The tail's V_CB at the clock crossing had +7 mV of margin at hbt_wcs, res_bcs, -40 C,
       2.85 V and the top of V_REF. With the kit's HBT mismatch model the reviewer's decks gave
       sigma = 9.7 mV there, and 28 of 100 samples broke -0.3 V.
     - high
     - The followers of ``cml_ef_1`` have two emitters, so the clock sits about 20 mV higher. The
       margins at the nominal model are now +42 mV (V_CB) and +52 mV (tail V_CE).
     - Rows ``latch_on_vcb_mismatch``, ``latch_on_vce_mismatch``, ``bias_on_vce_mismatch`` and
       ``mux2_on_vcb_mismatch`` of ``signoff/headroom.toml``, 30 mismatch samples each at the
       worst condition. Smallest margins +12, +29, +23 and +12 mV (doc/headroom.rst).
   * - S2
     - Counting a bar contact by its area credited up to 1.8 times the current of the densest
       legal row of square contacts, and the specification gives no ContBar figure. Counted at
       the contact pitch, an R_DEG head holds 6 cuts (1.08 mA at 60 %) and an Nx = 1 collector 5
       (0.9 mA at 60 %), both under the 1.15 mA of a tail.
     - high
     - The EM check counts a bar as the square cuts that fit in it at the least cut space. The
       bleed of ``cml_bias`` is widened to 0.98 um for it. The tail collectors, the R_DEG bars
       and the load bars still fall short and are open rows of the pending list until the sizing
       study sets the tail's Nx, the resistor widths or the unit current.
     - ``tests/test_em.py`` (bars just inside and past a cut) and ``make em``, which fails on any
       shortfall that the pending list does not name.
   * - S3
     - The headroom budget holds no supply drop. 10 mV less VCC at the cell moves the tail's V_CB
       by about 10 mV, and VB drops 5 to 11 mV along 500 um of a row with 40 tails.
     - medium
     - A VCC, VEE and VB drop budget inside the headroom margin, with the bench run at the supply
       less that budget, once the block's grid sets it.
     - The routed block (step 3), pending as review:S3.
   * - S4
     - The tail's V_CB at the crossing falls about 0.5 mV per mV of swing, so a swing much over
       200 mV breaks the rule at the worst condition (-0.317 V at 250 mV in the reviewer's decks).
     - medium
     - The sizing study treats the tail's V_CB at the crossing as a hard limit and states its
       margin, with the follower's Nx and current among its parameters.
     - The sizing study (step 4), pending as review:S4.
   * - S5
     - The bench takes DC operating points only. In transient, with 10 ps edges at 10 GHz, the
       tail's V_CB dipped 11 to 21 mV further than at DC, and VB bounced 10 to 28 mV peak to peak
       with no decoupling.
     - medium
     - A transient headroom row on the divide-by-2 and later on the routed block, and VB
       decoupling sized by a bench with the block's tail count.
     - The sizing bench and the block (steps 3 and 4), pending as review:S5.
   * - S6
     - The EM check measures only where a generator records a current, so an unrecorded wire
       is never checked.
     - medium
     - Each generator records every current path it draws. The joined NC bar of ``cml_ef_1`` is
       probed segment by segment. Taking each net's current from the extracted operating point
       and failing on any loaded net without a probe is still open.
     - ``make em``. The net-by-net form is pending as review:S6.
   * - S7
     - The headroom bench's CI time was not measured.
     - low
     - Measured under ``taskset -c 0,1`` (doc/ci_budget.rst).
     - doc/ci_budget.rst.
   * - S8
     - No circuit produces V_REF, so its +-0.5 % has no stated source. A +1 % error costs 2 mV of
       V_CB, so the figure itself matters little.
     - low
     - The source, its forcing circuit and their error over temperature and dose are to be named.
     - Pending as review:S8.
   * - S9
     - The level check did not check pairing, so A from one follower and A_N from another passed.
       It sets no bound on the fan-out of a follower or on the tails per VB net.
     - low
     - Every input pair must be driven by one output pair of one instance, in either order
       (``bottomrail/levels.py``). The fan-out bounds come with the sizing study.
     - ``tests/test_levels.py`` (split, shared and unrelated pairs). Fan-out pending as
       review:S9.

A finding of our own came with the EM check. The row template (doc/row.rst) set the strap pitch
from the row density (0.08 mA per um), but a cell's current enters its rails at a few points. A latch puts its whole
tail current, 1.15 mA, into VEE at the foot of R_DEG, so two cells facing each other can put
2.3 mA into one strap pitch of a shared rail, over its 1.92 mA. The EM check now sums a cell's own
entries within one strap pitch. Both rows and the neighbouring cells are the block's EM check's
(review:C1, step 3).

Review of the routed block
--------------------------

The third step added the routed block (doc/block.rst), its power grid and the block EM check. One
reviewer who had no part in them read the requirements, the plan, doc/block.rst and the row
template, ran ``make block-em`` and ``make block-levels``, and checked its figures with its own
scripts (a resistor network of the grid, random orderings of the eight cells through the EM
model, a sweep of the floorplan width). Those scripts are not part of the project and cannot be
rerun from it. Its resistances are those of the SG13G2 process specification, Sections 2.13 and
2.14.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 26 26

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The grid holds for this placement only. A latch or follower puts up to 1.3 mA into a rail
       at one point, so two such points facing each other beside a stack exceed the 1.92 mA of
       a 2.4 um Metal1 rail at any strap pitch. Of 2000 random abutted orderings and flips of
       the same eight cells, 1891 fail the EM model. The first-fit packing that the place step
       starts from fails at 2.33 mA before ``improve_placement`` moves it.
     - high
     - A Metal2 rail of 2.1 um over every Metal1 rail, joined by a Via1 array along it, with
       IREF entering on Metal2 from the die's side so that it crosses no rail. It holds the
       placed block with the flip-flop and buffers, but not every ordering, and the width the
       cells' Metal1 rail needs is not known yet (findings Y1 and Y3). A Metal2 rail of 2.4 um
       left the router's wire to the flip-flop's clock line short of the Metal2 space, and one of
       2.0 um holds only two TopVia1 cuts under a strap.
     - Open, pending as review:B1. ``make block-em`` passes the placed block; ``make
       block-orders`` and ``tests/test_block_em.py`` run the block EM model on the worst
       orderings of every row cell, and fail until the cells' rail widens.
   * - B2
     - The EM model split each entry between its two nearest stacks as if the stacks had no
       resistance. A stack is about 2 ohm (4.2 ohm at maximum and 105 C) against 0.55 ohm for
       12 um of rail, so current spreads over several stacks, and in the reviewer's network
       solve of random placements a rail carried up to 56 % more than the model gave (2.153 mA
       against 1.379 mA).
     - high
     - The block EM check solves every rail as a resistor network, with each stack's cuts at
       the resistance of the SG13G2 process specification (Sections 2.13 and 2.14), at typical,
       at maximum at 105 C, and with the hot rail and typical vias, and takes the largest
       current of the three.
     - ``tests/test_block_em.py`` (hand solves of one entry between two stacks, the limits just
       inside and just past, the split by distance as the limit of ideal stacks) and
       ``make block-em`` on the routed block (doc/block.rst).
   * - B3
     - The 5 mV budget of the VEE and VB drops from the bias cell to any tail had not been
       computed. The reviewer's estimate was 1.9 mV at typical and 4.5 to 4.9 mV at worst, VB
       included.
     - medium
     - The block EM check computes the VEE drop from the bias cell's R_DEG foot to every tail's
       in each solve and fails it above 5 mV.
     - ``make block-em``: 3.03 mV at most on the routed block. The VB drop is not computed yet
       (review:C8).
   * - B4
     - The IREF wire lay one track left of the cell's IREF pin and overlapped it by 0.28 um,
       taken from fixed numbers, and the router added a loop of minimum Metal2 into the pin. A
       pin moved by one track would leave a 0.2 um wire to carry 1.15 mA, and DRC, LVS and the
       EM checks would still pass.
     - medium
     - The floorplan step takes the wire's position from the cell's LEF pin and brings IREF in
       on Metal2 from the die's left edge, over the whole pin, so the router has nothing to add
       and no rail is crossed.
     - The routed check and ``signoff/demo.toml`` pass on the new joint, and the routed DEF has
       no router wire on IREF. A check of signal-net widths against their currents is pending
       as review:S6.
   * - B5
     - With a strap pair every 12 um starting 1.0 um into the core, only 4 of every 25 core
       widths keep a strap of each supply within 6 um of both row ends. 189 sites is the last
       width of its window, and 190 sites leaves the VCC end 6.2 um from its strap.
     - medium
     - A strap pair at both core edges whatever the width, when the core next grows.
     - ``make block-em`` fails a row end past 6 um. Pending as review:B5.
   * - B6
     - ``cml_drv_1`` needs a supply pin of its own tied to a strap, which the flow cannot draw,
       and a 50 ohm driver draws more than the 4.48 mA of one stack.
     - medium
     - The driver's supply pin on TopMetal1 or Metal5, the driver fixed on the strap grid and a
       strap-tie probe kind in the block EM check.
     - With ``cml_drv_1`` (its pending row).
   * - B7
     - VB is routed as a minimum-width signal net with single-cut vias, beside clock nets in
       places, with no decoupling and no control over where each row is fed.
     - medium
     - VB drawn before routing as a special net with multi-cut vias, spaced from clock nets,
       with a decoupling site.
     - Pending as review:B7, with the VB drop (review:C8) and the VB ripple (review:S5).
   * - B8
     - The block's differential pins were placed apart (Y on the top edge, Y_N on the left), and
       inside the block the two wires of a pair differ in length (q1 109 um, q1_n 74 um).
     - low
     - The place step groups each pin pair (``place_pins -group_pins``), which puts them side by
       side. A bound on the capacitance difference within each pair is to come.
     - The pin pairs in the routed DEF. The bound within pairs is pending as review:B8.

Review of the sizing step
-------------------------

The sizing step moved the tails of ``cml_latch_1`` and ``cml_mux2_1`` to 0.7 mA with a 200 mV
swing, kept the bias cell's reference and the follower at about 1 mA, set V_REF to 1.15 V
+-0.5 %, narrowed the stack's ranges to what passes the EM check, and added the spec rows of the
divide-by-2 (doc/sizing.rst). One reviewer who had no part in these changes read the issue, the
plan and a summary of the change, and ran schematic decks of its own, with 100 mismatch seeds
where stated. Figures marked as measured come from those decks, which are not in the project.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 26 26

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - The tail runs below the reference's current density, so its degeneration drop is V_REF / 5
       plus a V_BE difference that the kit's device puts at about 16.5 mV, not the 8.7 mV of
       V_T ln(I_REF / I_TAIL). Measured: 0.7255 mA at tt and a drop of 240.1 to 254.3 mV over
       the 72 conditions, over the 0.24 V top of the window.
     - high
     - R_DEG from a simulated V_BE difference, and then V_REF lowered or the window restated for
       what P3 protects, the V_CB at the crossing that VB sets.
     - Open as review:P3. ``benches/review/tail_drop.sh`` gives 240.4 to 253.8 mV. The study's
       tables give the tail current that each point draws.
   * - Z2
     - The summary quoted the margins of the first attempt, and the beta helper's V_CE margin
       (27.1 mV) lies under the 35 mV that the window asks of the latch rows only.
     - high
     - Margins from a run of the sized cells, with a stated margin on every row.
     - doc/sizing.rst gives every row of ``signoff run signoff/headroom.toml`` on the sized
       cells. The bias cell is not sized by the study and keeps the rule only; its margin fell
       by 6 mV with V_REF. A margin for every row is pending as review:Z2.
   * - Z3
     - The window leaves out mismatch. Measured over 100 seeds: the tail's V_CE margin falls
       from 44.0 to 8.5 mV and the helper's from 27.1 to 13.7 mV; the tail's V_CB margin falls
       from 61.2 to 44.5 mV.
     - high
     - A mismatch run per point with stated seeds and a floor.
     - ``signoff/headroom.toml`` runs 30 samples on the sized cells and passes (+22.1 mV
       V_CE). The study's window is pending as review:Z3.
   * - Z4
     - Wires sized for 1.15 I_TAIL are too weak: the tail reaches 0.814 mA nominal and 0.866 mA
       with mismatch at 0.7 mA, and 0.919 mA at 0.75 mA, past the 0.9 mA collector bar.
     - medium
     - Wires for 1.25 I_TAIL, and the axis capped near 0.72 mA.
     - Done: ``i_tail`` is 0.875 mA, the study's wire factor 1.25 and its axis stops at 0.72
       mA; every point passes the EM check (doc/sizing.rst).
   * - Z5
     - A 300 mV swing breaks the upper pairs' V_CB (-0.317 V).
     - medium
     - Three swing values at or under 250 mV.
     - The study refuses 300 mV on its headroom rows; 150, 200 and 250 mV are swept.
   * - Z6
     - The clock-pair axis is limited by the tail's V_CE, not by speed (+13.2 mV at Nx = 2,
       -3.0 mV at Nx = 3).
     - medium
     - Report the tail's margins per point.
     - The study's tables give the V_CB and V_CE margins of every point.
   * - Z7
     - The 25 ps rise limit had no stated origin and is nearly used at slow.
     - medium
     - State the limit, and fail when no point is eligible.
     - doc/sizing.rst states it (a quarter of the output's half period); ``make sizing`` fails
       when no point is eligible (``tests/test_sizing_study.py``).
   * - Z8
     - Drive ``_2`` can be no faster than the Nx = 1 tail allows, so it differs little from
       ``_1``.
     - medium
     - An Nx = 2 tail and split loads on the current axis, or ``_2`` defined by a speed factor.
     - Open in plan:drives.
   * - Z9
     - ``cml_bias`` and ``cml_ef_1`` keep open EM shortfalls at 1 mA (1.075 and 1.095 mA at
       105 C against 0.9 mA collector bars and 1.08 mA R_DEG bars).
     - medium
     - Nx = 2 pull-downs with R_DEG reset, and a layout repair of the reference.
     - Open as the em: rows of those cells.
   * - Z10
     - The bench's clock sits at VCC - 1.0 V, while ``cml_ef_1`` puts L2 at VCC - 0.943 V at tt
       and VCC - 0.885 V at slow.
     - low
     - Clock the bench through ``cml_ef_1``.
     - Open as review:Z10.
   * - Z11
     - The division bound (200 mV peak to peak) is half the differential swing, and the notch
       was not said to be of Q - Q_N. The tail current's tolerance (+-2.4 % over conditions,
       3.3 % standard deviation with mismatch) is not stated.
     - low
     - At least 80 % of 2ΔV for division, the notch defined, and the tolerance stated.
     - doc/sizing.rst defines the notch on Q - Q_N and gives each point's tail current. The
       division bound and the tolerance are open as review:Z11.

Review of the flip-flop and the buffer
--------------------------------------

The flip-flop and the buffer landed with their Liberty, the flip-flop divider and limiter benches,
both cells in the routed block on four rows with a Metal2 rail over every Metal1 rail, the
worst-ordering check of the block grid, the reduced grid of the headroom bench and the sizing
document's mends. One reviewer who had no part in them read the issue, the plan and the change,
and ran its own decks on the extracted cells, the block EM model on its own placements and
layout measurements of the built cells. It did not run sign-off, a fresh characterisation, the
division-limit ladders or the full headroom grid.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 25 22

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - The fixed list of worst orderings misses the worst placements, because it fills each row
       with repeated pairs or runs one sorted list from a row end, and neighbours on both sides
       take back part of a segment's current. Two ``cml_ef_1`` in each of two rows sharing the
       VCC rail at y = 21.84 um (x = 37.92 and 66.72 um), nothing else, put 2.985 mA on a 3.6 um
       Metal1 rail against 2.88 mA, while the list passes that rail at 0.928 of its limit. With
       one ``cml_bias`` beside a follower in each row the VEE rail carries 3.237 mA.
     - high
     - Groups of one to three cells beside empty sites in the list, or the worst placement per
       rail segment found directly (a segment's current is linear in the entries); then the
       rail of design review B1 sized again, since 3.6 um is not enough.
     - ``tests/test_block_em.py`` holds the two-follower placement as a case that fails the
       limit, and the check that the list holds a placement as bad as it as a listed miss. Open
       as review:B1.
   * - Y2
     - The grid of the block EM tests and of doc/block.rst was not the one the floorplan draws
       after the Metal2 rail went from 2.4 to 2.0 um: the routed DEF holds Via1 arrays of 4 by
       189, Via2 to Via4 arrays of 4 by 5 and two TopVia1 cuts (2.24 mA), where the tests and the
       document held 5 by 189, 5 by 5 and four cuts. The list then gives 2.391 mA on the block's
       2.4 um Metal1 rail, not 2.28 mA.
     - medium
     - The Metal2 rail is 2.1 um wide, which holds 4 TopVia1 cuts (4.48 mA) again. The tests take
       the grid from the floorplan step itself, and the document's figures come from runs on the
       routed DEF.
     - ``tests/test_block_em.py`` and doc/block.rst (Power grid, Worst orderings).
   * - Y3
     - The cells as built cannot take a 3.6 um Metal1 rail, which reaches 1.8 um into the cell:
       the clock lines of ``cml_dff_1`` run on Metal1 at y = 1.47 to 1.77 um, an internal wire
       of ``cml_buf_1`` at 1.61 to 2.41 um, and Y and Y_N of ``cml_ef_1`` at 14.50 to 15.30 um
       under a VCC rail that would start at 15.00 um.
     - medium
     - A rail band the cells keep clear for the rail that design review B1 needs, set in the row
       template before more cells are drawn, and the three cells' wires moved out of it.
     - Open as review:B1, with the row template's band.
   * - Y4
     - The setup and hold of ``cml_dff_1`` are taken where the flip-flop just stores the data,
       not where CLK to Q is still on time. At tt with 40 ps edges and 1 fF, D rising 3.6 ps
       before CLK (the Liberty's setup) is stored but CLK to Q is 30.7 ps against 7.7 ps in the
       table, and 10 % of push-out is reached only with D about 13.5 ps early. At the hold, Q -
       Q_N dips from 205 to 67 mV.
     - high
     - Setup at a bound on CLK to Q push-out and hold at a bound on the disturbance of Q, for the
       flip-flop and the latch, and a test that runs a cell at its Liberty setup and checks CLK
       to Q against the table. Sign-off's constraint check wants the cell disturbed 30 % short
       of the constraint, so the new definition must be shown to pass it.
     - Open as review:Y4. The present values pass sign-off's setup and hold items, which test
       that the cell stores at the constraint and is disturbed 30 % short of it.
   * - Y5
     - The datasheet of ``cml_buf_1`` gave its level shift as 0.85 V, while the extracted cell
       gives 0.876 V at tt and 0.896 V at slow, near the top of the 0.80 to 0.90 V window of
       finding P1, and its bench ran in no configuration.
     - medium
     - The bench ``buf`` joins ``signoff/cells.toml`` with rows on the level shift (0.80 to
       0.90 V) and the tail current, and the datasheet gives the measured figures.
     - Spec rows ``buf_level_shift`` and ``buf_tail`` at tt and slow; the mismatch row of the
       buffer's tail stays open as headroom:spec:buf_on_vcb_cold_mismatch.
   * - L1
     - Filed after this review: two ``cml_buf_1`` stages leave a 0.2 GHz sine of 100 mV peak per
       line undivided at tt and slow; the documents implied otherwise.
     - medium
     - The documents state it.
     - plan:config:demo.

The reviewer also noted, without a failing case, that equal limits do not show the flip-flop to
be no slower than two latches (doc/sizing.rst reports it 4.7 to 5.5 % slower, with its
master-to-slave wiring against none in the latch pair's bench), that the reduced headroom grid is
compared with its full-grid fixture only through that fixture, so a later cell change that moves
the margins is not caught until the fixture is renewed, that the flip-flop's Verilog model starts
unknown as a flip-flop without reset does, and that the limiter bench holds one input point.
