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
     - The headroom bench on ``cml_bias`` (step 2, pending). Until then the schematic study
       below gives its margins.
   * - R2
     - The demonstrator fed L1 outputs into L2 inputs (first divider into the second divider's
       clock, the mux into the driver), so the clock pair saw V_CB of about -0.8 V and the tail
       1.93 to 2.16 V.
     - high
     - A ``cml_ef_1`` between every L1 output and L2 input, and a level check on the block
       netlist.
     - The level check with a mis-wired netlist in tests/cases/ (step 2) and the headroom bench
       on the demonstrator (step 7). Both pending.
   * - R3
     - A two-level ``cml_buf_1`` breaks 1.4 V with either input level, and the driver with L2
       inputs reaches 1.48 V at -40 C with a 0.4 V swing.
     - high
     - ``cml_buf_1`` takes L1 inputs with a diode below the pair. ``cml_drv_1`` is a
       degenerated cascode pair as in the 55 GHz divider paper, Section 3.
     - The headroom bench on both cells (step 6, pending).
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
     - The headroom bench on ``cml_ef_1`` at bcs, 3.15 V, 105 C and at wcs, 2.85 V, -40 C
       (step 2, pending).
   * - R6
     - The tail's V_CE at 3.15 V and high temperature closed by 0 to 55 mV, bcs was never run,
       and self-heating took the junction past the model's 125 C at a 125 C ambient.
     - high
     - I_TAIL*R_DEG = 250 mV (window 0.21 to 0.26 V), headroom rows at bcs, ambient to 105 C.
       Both cells are drawn with 235 ohm at 1 mA, inside the window, because of finding C2
       below.
     - The headroom bench at bcs and doc/headroom.rst (step 2, pending). The schematic study
       below measured the drop over every corner.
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
     - The EM check of each cell from the layout, with a case just past each limit (step 2,
       pending). ``tests/test_row.py`` checks the shares and the strap pitch by hand values.
   * - R10
     - The platform's routing tracks miss the row template's grid, so most pins fall off-track
       and routing slows about threefold.
     - low
     - The block script calls ``make_tracks`` with 0.48 um in x and 0.42 um in y on Metal1 to
       Metal5. The row template puts every pin on these tracks (doc/row.rst).
     - ``tests/test_row.py`` checks every pin against the tracks. The routed block run and its
       routing time come in step 3 (pending).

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
     - Study 2. The headroom rows at cornerRES bcs and wcs come with the headroom bench
       (step 2, pending as review:case1).
   * - 2
     - The window of V_S + I*R_DEG for the ``cml_ef_1`` pull-down assumes L1 inputs. Driven from
       the pads (VCC - 0.35 V to VCC + 0.05 V), no level shift keeps separate pull-downs inside
       the rule. Study 3 finds no window, the best V_S missing by 22 mV.
     - high
     - Join the two pull-down collectors below their R_S, so they see the pair's mean level.
       Study 3 then gives a window of 0.830 to 1.132 V for L1 and pad inputs together, over
       every HBT and RES corner, both supplies and both temperatures.
     - Study 3. The rule is in the ``cml_ef_1`` row of the pending list, and the cell's
       headroom bench comes with it (step 2).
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
       segment whose limit is 1.92 mA.
     - medium
     - The strap pitch is set by the whole current of both rows over one full pitch:
       1.92 mA / (2 x 0.08 mA/um) = 12 um. A cell drawing more than 1.92 mA from one rail gets
       a supply pin of its own (``cml_drv_1``).
     - ``tests/test_row.py`` (the bound by hand). The block's EM check with the real rail
       contacts of both rows and a planted case of two facing bias cells (step 3, pending as
       review:C1).
   * - C2
     - With a balanced clock the tail's collector dips by about 80 mV. At 250 mV of degeneration
       its V_CB reaches -0.310 V at hbt_wcs, res_bcs, -40 C and 2.85 V, under the -0.3 V floor.
       An earlier run of study 1, with R_DEG = 250 ohm and a fixed IREF, gave -0.313 V at
       hbt_wcs, res_wcs.
     - medium
     - The degeneration drop is 235 mV (R_DEG = 235 ohm at 1 mA), inside the 0.21 to 0.26 V
       window. Study 1 now gives a smallest tail V_CB margin of +14 mV at the crossing
       (hbt_wcs, res_bcs, -40 C, 2.85 V) and +78 mV in the logic states.
     - Study 1. The crossing points of the headroom bench, at every RES corner (step 2,
       pending as review:C2).
   * - C3
     - The 1.2 V source was not defined, and with a plain rppd of 1.2 kohm the drop still
       spread over 247 to 257 mV because the rppd heads do not follow the sheet. A source 1.2 %
       high would leave the window.
     - medium
     - R_REF is five units of the R_DEG geometry, so the drop is V_REF / 5 whatever the sheet
       and the heads. The source must hold its current with V(IREF) up to 2.1 V at 2.85 V
       (cells/cml_bias/datasheet.rst).
     - Study 2 (233.8 to 239.7 mV over all corners). The tolerance of V_REF in the degeneration
       budget comes with the headroom bench (step 2, pending as review:C3).
   * - C4
     - Abutted ptap1 strips merge in the kit's KLayout LVS into one device, whose area and
       perimeter differ from the parts, so the reviewer's test layouts failed that LVS.
     - medium
     - None yet. The lvs and abutment checks of ``signoff run signoff/cells.toml`` treat ptap1
       as a wire and pass. Whether the routed block's LVS sees the merge is shown in step 3.
     - The routed check of the block (step 3, pending as review:C4).
   * - C5
     - The beta helper had 14 to 17 mV of V_CE margin at hbt_bcs, 105 C and 3.15 V, because
       the 5 kohm bleed left it only about 0.2 mA.
     - low
     - Bleed of 2.5 kohm (about 0.45 mA). Study 1 now gives +36 mV. The bias cell widens to
       21.6 um to keep its larger current at the row density.
     - Study 1, and the headroom bench on ``cml_bias`` (step 2).
   * - C6
     - The end of a row is fed from one side only, so its last rail segment can carry twice the
       current that the pitch allows.
     - low
     - A strap or a core-ring tie within half a strap pitch (6 um) of every row end
       (doc/row.rst).
     - The block's power grid and EM check (step 3, pending as review:C6).
   * - C7
     - Each strap's via stack collects up to 3.84 mA and needs at least 12 cuts on every level,
       and the EM list had no TopVia1 figure.
     - low
     - Straps on TopMetal1 at 1.64 um or wider (15 cuts over a 2.4 um rail), the TopVia1 figure
       taken into the EM check (doc/row.rst).
     - The EM check (step 2) and the block's grid (step 3), pending as review:C7.
   * - C8
     - VB is thin Metal3 (about 0.5 ohm per um) and carries about 1.7 uA of base current per
       tail, so fed from one end it loses 5 mV in about 380 um.
     - low
     - The VB drop counts with the VEE drop in the 5 mV budget, and each row's VB is fed at
       least every 380 um (doc/row.rst).
     - The block's operating point (step 3, pending as review:C8).
   * - C9
     - With IREF following 1/R of rppd, the tail carries up to 1.126 mA at res_bcs, so wires
       sized for 1 mA at 60 % run at 67 %.
     - low
     - The generators size tail wires for 1.15 mA, and the bias cell's width follows its
       res_bcs current.
     - ``tests/test_generators.py`` (the width for the current). The EM check (step 2).

The drop and the swing of study 1 agree with hand values. At hbt_typ, 27 C and 3.0 V the drop
is 236.4 mV against V_REF / 5 = 235 mV, and the swing at res_typ is 192 to 202 mV against
R_C x I_TAIL = 200.3 ohm x 1.0 mA = 200 mV.
