Headroom
========

Every npn13G2 of the library must stay inside the voltages that the SG13G2 process
specification (Section 3.1) allows, in every logic state and at every corner. The cells run
from VCC = 3.0 V +-5 % with VEE = 0 V, so a stack of three devices (upper pair, lower pair and
tail source) shares less than 3 V.

Rule
----

.. list-table::
   :header-rows: 1

   * - Device
     - Limit
     - Reason
   * - carrying more than 10 % of its bias current
     - V_CE <= 1.4 V
     - BV_CEO is 1.4 V at its minimum
   * - carrying more than 10 % of its bias current
     - V_CB >= -0.3 V
     - a forward-biased collector junction slows the device and steals base current
   * - off
     - V_CB <= 3.8 V
     - BV_CBO
   * - off
     - reverse V_EB <= 1.0 V
     - BV_EBO

The bias current of a device is its largest collector current over the states of one run. A
device that never carries 1 uA is taken as off throughout.

Levels
------

.. list-table::
   :header-rows: 1

   * - Level
     - Range
     - Driven by
     - Drives
   * - L1
     - VCC - 0.2 V to VCC
     - every cell output but ``cml_ef_1``
     - upper pairs (data)
   * - L2
     - L1 shifted down by one V_BE
     - ``cml_ef_1``
     - lower pairs (clock, select)

An L1 output never drives an L2 input. ``bottomrail/levels.py`` checks this on a block netlist,
and that the two pins of every input pair are driven by one output pair.

The bench
---------

The bench is ``signoff/headroom.toml``. It runs on the netlists that ``signoff extract`` writes
and judges each cell's smallest margin per rule as a spec row with a floor of 0 mV. It has a
configuration of its own because the cells' configuration can carry only the corners that have
Liberty views.

- Conditions: the rule must hold at every pair of HBT and RES corners (typ, wcs, bcs), at -40 C
  and 105 C, at 2.85 V and 3.15 V, and at both ends of the V_REF tolerance, 1.15 V +-0.5 %
  (1.144 V and 1.156 V). That is 72 conditions per cell, the full grid. Each row runs on the
  part of it where its margin can be least, chosen from a run of the full grid (see Reduced
  grid below).
- Each deck (``benches/headroom/``) holds ``cml_bias`` fed by the IREF reference
  (``benches/iref.spice``) and the cell under test. L1 inputs swing from VCC - 0.2 V to VCC.
  L2 inputs come from an extracted ``cml_ef_1``, so they follow V_BE over temperature and corner
  as they will in a block.
- One DC sweep steps the inputs through every logic state, one input changing between
  neighbouring states, in 20 steps, so the crossings of every input are operating points too.
  The latch's clock rises only while D equals the stored state, so the sweep never has to follow
  a regenerative flip. The flip-flop's slave must flip at two rising edges (see Flip-flop below).
  The post-processor (``python3 -m bottomrail.headroom post``) also counts
  the whole states whose output lies on the wrong side, and a spec row requires none. A latch
  that the solver drops into its balanced point while holding shows up there.

The self-heating of each device is part of the kit's model, so every V_BE below is self-heated.

Reduced grid
------------

Each cell was run once over the full grid, and each row now runs only where its margin can be
least. The full run put the least of every row at one end of temperature and supply, and that
end was the lower one at every corner and at both ends of V_REF. The circuit behaves the same
way: a tail's V_CE grows with VCC and with temperature, as V_BE falls, and its V_CB at a crossing
falls with VCC and with the larger V_BE of a cold device. The only exceptions are the V_CB rows
of the latch, the multiplexer and the flip-flop at the hbt_typ and hbt_bcs corners, where the
upper pairs' V_CB of about -0.21 V sets the margin at every condition, 29 mV or more above the
least.

So a row runs at its end of temperature and supply, at both ends of V_REF, on every corner that
the full run puts within 20 mV of the row's least, and on the next corner out, so that a change
in ranking shows up in CI. A row whose least margin is over 1 V (the off rows) runs only at the
corner and end where that least lies. The rows that count wrong states run on the conditions of
the V_CE and V_CB rows of their cell, hot and cold. They cost no runs, because rows of one bench
share their runs at equal conditions. The mismatch rows stay at the condition of their nominal
row's least, and the buffer has a second one at its cold end (see Buffer below).

The buffer needs a second end. Its input pair at the top input amplitude sets its V_CB row within
10 mV at all 72 conditions, least at 105 C and 3.15 V at every corner, but its tail's V_CB at the
input crossing comes within 20 mV of that least at -40 C and 2.85 V (+57.0 mV at hbt_wcs,
res_bcs). The row therefore runs at all nine corners hot and on the three hbt_wcs corners cold.
The buffer's other hot rows take the same nine corners, which costs no runs.

The flip-flop's rows take the latch's grids. Each of its latches sits as ``cml_latch_1`` does,
and the full grid puts each least of the flip-flop within 0.2 mV of the latch's, at the same
condition and with the same corners within 20 mV of it.

In the table the hot grid is hbt_bcs with each RES corner and hbt_typ_res_wcs, at 105 C and
3.15 V. The cold grid is hbt_wcs with each RES corner, at -40 C and 2.85 V. Both are at both ends
of V_REF. The least on the reduced grid is that of the reduced run below, and it equals the least
over the full grid on every row.

.. list-table::
   :header-rows: 1

   * - Rows
     - Grid
     - Conditions
     - Least, full grid (mV)
     - Least, reduced grid (mV)
     - Where
     - Least dropped (mV)
   * - latch_on_vce, mux2_on_vce
     - hot
     - 8
     - +43.93
     - +43.93
     - hbt_bcs_res_wcs, 105 C, 3.15 V, 1.144 V
     - +78.47
   * - bias_on_vce
     - hot
     - 8
     - +27.05
     - +27.05
     - hbt_bcs_res_wcs, 105 C, 3.15 V, 1.144 V
     - +62.36
   * - latch_on_vcb, mux2_on_vcb
     - cold
     - 6
     - +61.13
     - +61.13
     - hbt_wcs_res_bcs, -40 C, 2.85 V, 1.156 V
     - +90.14
   * - bias_on_vcb
     - cold
     - 6
     - +148.00
     - +148.00
     - hbt_wcs_res_bcs, -40 C, 2.85 V, 1.156 V
     - +186.50
   * - latch_off_vcb, mux2_off_vcb
     - hbt_bcs_res_wcs, -40 C, 3.15 V
     - 2
     - +3425.77
     - +3425.77
     - hbt_bcs_res_wcs, -40 C, 3.15 V, 1.156 V
     - +3425.83
   * - latch_off_veb
     - hbt_bcs_res_wcs, 105 C, 3.15 V
     - 2
     - +1385.83
     - +1385.83
     - hbt_bcs_res_wcs, 105 C, 3.15 V, 1.156 V
     - +1386.96
   * - mux2_off_veb
     - hbt_bcs_res_wcs, 105 C, 2.85 and 3.15 V, V_REF 1.144 V only
     - 2
     - +1390.42
     - +1390.42
     - hbt_bcs_res_wcs, 105 C, 2.85 V, 1.144 V
     - +1390.83
   * - dff_on_vce
     - hot
     - 8
     - +43.96
     - +43.96
     - hbt_bcs_res_wcs, 105 C, 3.15 V, 1.144 V
     - +78.54
   * - dff_on_vcb
     - cold
     - 6
     - +61.12
     - +61.12
     - hbt_wcs_res_bcs, -40 C, 2.85 V, 1.156 V
     - +90.14
   * - dff_off_vcb
     - hbt_bcs_res_wcs, -40 C, 3.15 V
     - 2
     - +3425.78
     - +3425.78
     - hbt_bcs_res_wcs, -40 C, 3.15 V, 1.156 V
     - +3425.84
   * - dff_off_veb
     - hbt_bcs_res_wcs, 105 C, 3.15 V
     - 2
     - +1385.63
     - +1385.63
     - hbt_bcs_res_wcs, 105 C, 3.15 V, 1.156 V
     - +1386.82
   * - ef_on_vce
     - hbt_bcs and hbt_typ with each RES corner, and hbt_wcs_res_bcs, at 105 C and 3.15 V
     - 14
     - +107.97
     - +107.97
     - hbt_bcs_res_bcs, 105 C, 3.15 V, 1.144 V
     - +131.84
   * - ef_on_vcb
     - hbt_wcs with each RES corner, and hbt_typ_res_wcs, at -40 C and 2.85 V
     - 8
     - +225.46
     - +225.46
     - hbt_wcs_res_typ, -40 C, 2.85 V, 1.156 V
     - +249.92
   * - buf_on_vce
     - every corner, 105 C, 3.15 V
     - 18
     - +121.80
     - +121.80
     - hbt_bcs_res_wcs, 105 C, 3.15 V, 1.144 V
     - +203.49
   * - buf_on_vcb, buf_on_vcb_cold
     - every corner at 105 C and 3.15 V, and cold
     - 24
     - +38.75
     - +38.75
     - hbt_wcs_res_bcs, 105 C, 3.15 V, 1.156 V
     - +39.33
   * - buf_off_vcb
     - every corner, 105 C, 3.15 V
     - 18
     - +3450.00
     - +3450.00
     - every condition
     - +3450.00
   * - buf_off_veb
     - hbt_bcs_res_wcs, 105 C, 2.85 and 3.15 V, V_REF 1.144 V only
     - 2
     - +1380.45
     - +1380.45
     - hbt_bcs_res_wcs, 105 C, 2.85 V, 1.144 V
     - +1380.95
   * - the states rows of each cell
     - hot and cold, as its V_CE and V_CB rows
     - 14 to 24
     - 0 wrong states
     - 0 wrong states
     - every condition
     - 0 wrong states

The least dropped is the least margin at a condition that the row no longer runs. It lies close
to the row's least only where the row is flat: the buffer's V_CB, as above, and the off rows, which
move by a few mV between conditions and stay 1.38 V or more from their limit.

``python3 -m bottomrail.headroom grid VALUES CONFIG`` holds a configuration against the values
file of a full-grid run. It fails when a figure's least over the full grid (its greatest, for a
count of wrong states) is not on the conditions of its rows, when the file lacks a condition of
the full grid for a row, and when none of a figure's mismatch rows runs where that least lies.
``tests/test_headroom.py`` runs it on the committed full-grid run
(``tests/cases/headroom/full_grid.csv``), so a change of the grid that drops a least fails in CI.
The check knows only the committed run. A cell that joins the bench, or a change that moves a
margin by more than about 20 mV, therefore comes with a new full-grid run, whose
``spec/values.csv`` replaces the committed file::

    signoff sim signoff/headroom.toml headroom_latch headroom_mux2 headroom_ef headroom_buf headroom_dff \
      --corner tt,hbt_typ_res_wcs,hbt_typ_res_bcs,hbt_wcs_res_typ,hbt_wcs_res_wcs,hbt_wcs_res_bcs,hbt_bcs_res_typ,hbt_bcs_res_wcs,hbt_bcs_res_bcs \
      --at temp=-40,105 --at vdd=2.85,3.15 --at vref=1.144,1.156 --samples 0

Three full-grid runs show the reduced grid safe. The first is ``signoff run`` of the
configuration as it stood before the reduction, with the four cells of that time (216 nominal runs
and 90 mismatch samples). The second is the ``signoff sim`` above with the buffer and without the
flip-flop (288 runs). The first two give the same value at each of the 1080 pairs of row and
condition that they share. The third is the ``signoff sim`` above on this configuration, with the
buffer and the flip-flop (360 runs, 159 s wall and 530 s of user CPU under ``taskset -c 0,1,4,5``).
It is the committed file, and it gives the same value as the second at each of the 1800 pairs
that they share. We call it the full-grid run with the flip-flop below. The reduced run is
``signoff run signoff/headroom.toml`` on the six cells (96 nominal runs and 150 mismatch samples,
128 s wall and 380 s of user CPU under ``taskset -c 0,1,4,5``).

Results
-------

Every row passes on the sized cells (Sizing, section Results) except the buffer's V_CB under
mismatch at the cold end (see Buffer below). The smallest margins of the first four cells are those
of the tail source: its V_CE at hbt_bcs, res_wcs, 105 C, 3.15 V and the bottom of V_REF (+44 mV, +22
mV under mismatch), and its V_CB at the clock crossing at hbt_wcs, res_bcs, -40 C, 2.85 V and the
top of V_REF (+61 mV, +32 mV under mismatch). The beta helper of ``cml_bias`` follows with +27 mV of
V_CE (+16 mV under mismatch). At the first sizes (1 mA tails, V_REF 1.175 V) these were +52, +42 and
+34 mV (+29, +12 and +23 mV under mismatch). These two conditions also carry the mismatch rows, 30
samples each of the kit's HBT and resistor mismatch models with fixed seeds. The buffer's input pair
has +39 mV of V_CB at the top input amplitude (+15 mV under mismatch). The flip-flop's least
margins are those of its latches' tails at the latch's conditions, +43.96 mV of V_CE and +61.12 mV
of V_CB (see Flip-flop below).

The tables below were printed by ``python3 -m bottomrail.headroom table`` over the nominal runs of
the full-grid run with the flip-flop and the mismatch samples of the reduced run (see Reduced grid
above), on the sized cells. ``make headroom-table`` prints the same tables over the last reduced
run alone. The ranges are over the nominal runs, every state and crossing, and only where the
device carries current. The plan's hand values assume V_BE of 0.79 V hot and 0.92 V cold, 200 mV
of swing and 250 mV of degeneration. The flip-flop's devices take the latch's hand values.

Generated by python3 -m bottomrail.headroom table from 360 nominal runs and 150 mismatch samples.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - V_CE on (V)
     - V_CB on (V)
     - V_BE on (V)
     - Plan hand V_CE (V)
   * - bias
     - XQD1
     - 0.794 to 0.946
     - 0.000 to 0.000
     - 0.794 to 0.946
     - 
   * - bias
     - XQD2
     - 0.753 to 0.912
     - 0.000 to 0.000
     - 0.753 to 0.912
     - 
   * - bias
     - XQH
     - 0.760 to 1.373
     - -0.152 to 0.622
     - 0.751 to 0.912
     - 0.76 to 1.32
   * - bias
     - XQREF
     - 0.751 to 0.913
     - -0.050 to -0.025
     - 0.795 to 0.947
     - about V_BE
   * - buf
     - XQA1
     - 0.524 to 0.997
     - -0.261 to 0.166
     - 0.693 to 0.932
     - 0.59 to 0.92
   * - buf
     - XQA2
     - 0.524 to 0.997
     - -0.261 to 0.166
     - 0.693 to 0.932
     - 0.59 to 0.92
   * - buf
     - XQS
     - 0.684 to 1.278
     - -0.243 to 0.502
     - 0.776 to 0.932
     - 
   * - dff
     - XMQC1
     - 0.698 to 1.039
     - -0.087 to 0.224
     - 0.697 to 0.931
     - 0.79 to 0.92
   * - dff
     - XMQC2
     - 0.763 to 1.044
     - -0.022 to 0.223
     - 0.689 to 0.930
     - 0.79 to 0.92
   * - dff
     - XMQL1
     - 0.484 to 0.725
     - -0.210 to -0.197
     - 0.689 to 0.932
     - 0.59 to 0.92
   * - dff
     - XMQL2
     - 0.492 to 0.725
     - -0.210 to -0.197
     - 0.697 to 0.932
     - 0.59 to 0.92
   * - dff
     - XMQS
     - 0.693 to 1.356
     - -0.239 to 0.581
     - 0.775 to 0.932
     - 0.76 to 1.32
   * - dff
     - XMQT1
     - 0.492 to 0.964
     - -0.210 to 0.116
     - 0.693 to 0.932
     - 0.59 to 0.92
   * - dff
     - XMQT2
     - 0.492 to 0.964
     - -0.210 to 0.116
     - 0.693 to 0.932
     - 0.59 to 0.92
   * - dff
     - XSQC1
     - 0.763 to 1.044
     - -0.022 to 0.223
     - 0.689 to 0.930
     - 0.79 to 0.92
   * - dff
     - XSQC2
     - 0.763 to 1.039
     - -0.021 to 0.223
     - 0.697 to 0.930
     - 0.79 to 0.92
   * - dff
     - XSQL1
     - 0.492 to 0.822
     - -0.210 to -0.081
     - 0.697 to 0.932
     - 0.59 to 0.92
   * - dff
     - XSQL2
     - 0.492 to 0.822
     - -0.210 to -0.081
     - 0.697 to 0.932
     - 0.59 to 0.92
   * - dff
     - XSQS
     - 0.693 to 1.356
     - -0.239 to 0.581
     - 0.775 to 0.932
     - 0.76 to 1.32
   * - dff
     - XSQT1
     - 0.484 to 0.833
     - -0.210 to -0.021
     - 0.689 to 0.932
     - 0.59 to 0.92
   * - dff
     - XSQT2
     - 0.492 to 0.833
     - -0.210 to -0.021
     - 0.697 to 0.932
     - 0.59 to 0.92
   * - ef
     - collector nc
     - 0.863 to 1.292
     - -0.075 to 0.496
     - 0.791 to 0.947
     - inside 1.4
   * - ef
     - XQF1
     - 0.766 to 1.105
     - -0.000 to 0.200
     - 0.754 to 0.917
     - 0.79 to 1.12
   * - ef
     - XQF2
     - 0.766 to 1.105
     - 0.000 to 0.200
     - 0.754 to 0.917
     - 0.79 to 1.12
   * - latch
     - XQC1
     - 0.698 to 1.039
     - -0.087 to 0.224
     - 0.697 to 0.931
     - 0.79 to 0.92
   * - latch
     - XQC2
     - 0.763 to 1.039
     - -0.022 to 0.223
     - 0.697 to 0.930
     - 0.79 to 0.92
   * - latch
     - XQL1
     - 0.492 to 0.725
     - -0.210 to -0.198
     - 0.697 to 0.932
     - 0.59 to 0.92
   * - latch
     - XQL2
     - 0.492 to 0.725
     - -0.210 to -0.198
     - 0.697 to 0.932
     - 0.59 to 0.92
   * - latch
     - XQS
     - 0.693 to 1.356
     - -0.239 to 0.581
     - 0.775 to 0.932
     - 0.76 to 1.32
   * - latch
     - XQT1
     - 0.491 to 0.964
     - -0.210 to 0.116
     - 0.693 to 0.932
     - 0.59 to 0.92
   * - latch
     - XQT2
     - 0.491 to 0.964
     - -0.210 to 0.116
     - 0.693 to 0.932
     - 0.59 to 0.92
   * - mux2
     - XQD0A
     - 0.574 to 0.964
     - -0.210 to 0.115
     - 0.693 to 0.932
     - 0.59 to 0.92
   * - mux2
     - XQD0B
     - 0.492 to 0.964
     - -0.210 to 0.116
     - 0.693 to 0.932
     - 0.59 to 0.92
   * - mux2
     - XQD1A
     - 0.574 to 0.964
     - -0.210 to 0.116
     - 0.693 to 0.932
     - 0.59 to 0.92
   * - mux2
     - XQD1B
     - 0.492 to 0.964
     - -0.210 to 0.116
     - 0.693 to 0.932
     - 0.59 to 0.92
   * - mux2
     - XQS
     - 0.693 to 1.356
     - -0.239 to 0.581
     - 0.775 to 0.932
     - 0.76 to 1.32
   * - mux2
     - XQS0
     - 0.698 to 1.039
     - -0.087 to 0.225
     - 0.697 to 0.931
     - 0.79 to 0.92
   * - mux2
     - XQS1
     - 0.698 to 1.039
     - -0.087 to 0.225
     - 0.697 to 0.931
     - 0.79 to 0.92

.. list-table::
   :header-rows: 1

   * - Cell
     - Rule
     - Model
     - Smallest margin (mV)
     - Device
     - Condition
   * - bias
     - on vcb
     - mismatch
     - +108
     - XQH
     - hbt_wcs_res_bcs, -40 C, 2.85 V, V_REF 1.156 V
   * - bias
     - on vcb
     - nominal
     - +148
     - XQH
     - hbt_wcs_res_bcs, -40 C, 2.85 V, V_REF 1.156 V
   * - bias
     - on vce
     - mismatch
     - +16
     - XQH
     - hbt_bcs_res_wcs, 105 C, 3.15 V, V_REF 1.144 V
   * - bias
     - on vce
     - nominal
     - +27
     - XQH
     - hbt_bcs_res_wcs, 105 C, 3.15 V, V_REF 1.144 V
   * - buf
     - off vcb
     - mismatch
     - +3450
     - XQA1
     - hbt_wcs_res_bcs, -40 C, 2.85 V, V_REF 1.156 V
   * - buf
     - off vcb
     - nominal
     - +3450
     - XQA2
     - hbt_bcs_res_bcs, -40 C, 2.85 V, V_REF 1.144 V
   * - buf
     - off veb
     - mismatch
     - +1409
     - XQA1
     - hbt_wcs_res_bcs, 105 C, 3.15 V, V_REF 1.156 V
   * - buf
     - off veb
     - nominal
     - +1380
     - XQA2
     - hbt_bcs_res_wcs, 105 C, 2.85 V, V_REF 1.144 V
   * - buf
     - on vcb
     - mismatch
     - -45
     - XQS
     - hbt_wcs_res_bcs, -40 C, 2.85 V, V_REF 1.156 V
   * - buf
     - on vcb
     - nominal
     - +39
     - XQA2
     - hbt_wcs_res_bcs, 105 C, 3.15 V, V_REF 1.156 V
   * - buf
     - on vce
     - mismatch
     - +96
     - XQS
     - hbt_wcs_res_bcs, 105 C, 3.15 V, V_REF 1.156 V
   * - buf
     - on vce
     - nominal
     - +122
     - XQS
     - hbt_bcs_res_wcs, 105 C, 3.15 V, V_REF 1.144 V
   * - dff
     - off vcb
     - nominal
     - +3426
     - XMQC1
     - hbt_bcs_res_wcs, -40 C, 3.15 V, V_REF 1.156 V
   * - dff
     - off veb
     - nominal
     - +1386
     - XSQL2
     - hbt_bcs_res_wcs, 105 C, 3.15 V, V_REF 1.156 V
   * - dff
     - on vcb
     - nominal
     - +61
     - XSQS
     - hbt_wcs_res_bcs, -40 C, 2.85 V, V_REF 1.156 V
   * - dff
     - on vce
     - nominal
     - +44
     - XMQS
     - hbt_bcs_res_wcs, 105 C, 3.15 V, V_REF 1.144 V
   * - ef
     - on vcb
     - nominal
     - +225
     - collector nc
     - hbt_wcs_res_typ, -40 C, 2.85 V, V_REF 1.156 V
   * - ef
     - on vce
     - nominal
     - +108
     - collector nc
     - hbt_bcs_res_bcs, 105 C, 3.15 V, V_REF 1.144 V
   * - latch
     - off vcb
     - mismatch
     - +3413
     - XQC2
     - hbt_bcs_res_wcs, 105 C, 3.15 V, V_REF 1.144 V
   * - latch
     - off vcb
     - nominal
     - +3426
     - XQC1
     - hbt_bcs_res_wcs, -40 C, 3.15 V, V_REF 1.156 V
   * - latch
     - off veb
     - mismatch
     - +1362
     - XQL2
     - hbt_bcs_res_wcs, 105 C, 3.15 V, V_REF 1.144 V
   * - latch
     - off veb
     - nominal
     - +1386
     - XQL2
     - hbt_bcs_res_wcs, 105 C, 3.15 V, V_REF 1.156 V
   * - latch
     - on vcb
     - mismatch
     - +32
     - XQS
     - hbt_wcs_res_bcs, -40 C, 2.85 V, V_REF 1.156 V
   * - latch
     - on vcb
     - nominal
     - +61
     - XQS
     - hbt_wcs_res_bcs, -40 C, 2.85 V, V_REF 1.156 V
   * - latch
     - on vce
     - mismatch
     - +22
     - XQS
     - hbt_bcs_res_wcs, 105 C, 3.15 V, V_REF 1.144 V
   * - latch
     - on vce
     - nominal
     - +44
     - XQS
     - hbt_bcs_res_wcs, 105 C, 3.15 V, V_REF 1.144 V
   * - mux2
     - off vcb
     - mismatch
     - +3414
     - XQS0
     - hbt_wcs_res_bcs, -40 C, 2.85 V, V_REF 1.156 V
   * - mux2
     - off vcb
     - nominal
     - +3426
     - XQS1
     - hbt_bcs_res_wcs, -40 C, 3.15 V, V_REF 1.156 V
   * - mux2
     - off veb
     - mismatch
     - +1526
     - XQD1A
     - hbt_wcs_res_bcs, -40 C, 2.85 V, V_REF 1.156 V
   * - mux2
     - off veb
     - nominal
     - +1390
     - XQD1B
     - hbt_bcs_res_wcs, 105 C, 2.85 V, V_REF 1.144 V
   * - mux2
     - on vcb
     - mismatch
     - +32
     - XQS
     - hbt_wcs_res_bcs, -40 C, 2.85 V, V_REF 1.156 V
   * - mux2
     - on vcb
     - nominal
     - +61
     - XQS
     - hbt_wcs_res_bcs, -40 C, 2.85 V, V_REF 1.156 V
   * - mux2
     - on vce
     - mismatch
     - +347
     - XQS1
     - hbt_wcs_res_bcs, -40 C, 2.85 V, V_REF 1.156 V
   * - mux2
     - on vce
     - nominal
     - +44
     - XQS
     - hbt_bcs_res_wcs, 105 C, 3.15 V, V_REF 1.144 V

The ranges differ from the hand values where the hand table leaves out what the run includes:

- Self-heated V_BE spans 0.69 to 0.95 V over the corners, against 0.79 to 0.92 V by hand. The low
  end belongs to devices that carry little more than a tenth of their current, near the edge of
  a crossing, and to the 0.7 mA tails.
- The upper and lower pairs see V_CE down to 0.48 V and 0.70 V, because at a crossing a device
  that carries part of the current has its collector at the low level. Their V_CB stays above
  -0.21 V.
- The tail's V_CE reaches 1.356 V rather than 1.32 V. The drop is about 240 mV rather than
  250 mV, and at hbt_bcs the V_BE of the clock pair and of the follower are lower than the hand
  values.
- The two pull-downs of ``cml_ef_1`` are extracted under Magic's names, because the schematic
  cannot tell them apart. The table names them by their collector, NC.

Hand check
----------

The bench's margin was compared once with a hand calculation, on the latch's tail at hbt_typ,
res_typ, 105 C and 3.15 V (``tests/test_headroom.py``, on the extracted cells). By hand the tail's
collector sits under VCC by the V_BE of the clock follower and that of the clock pair, and its
emitter sits at VB less its own V_BE. The self-heated V_BE of one emitter at 1 mA and 105 C is
0.812 V (study 1 of the review studies, ``make review-study``), and kT/q is 32.6 mV. The
follower's two emitters share the 0.979 mA reference current, so its V_BE is 0.789 V. The clock
pair carries the 0.7 mA tail, 0.800 V. The emitter sits at V_REF / 5 = 230 mV plus
kT/q ln(0.979 / 0.7) = 11 mV, as the tail runs below the reference's current. So V_CE = 3.15 -
0.789 - 0.800 - 0.241 = 1.320 V, a margin of +80 mV. The bench gives +80.2 mV (this test's own
run on the sized cells). The test holds the two within 20 mV, which a swapped sign or a factor
of 2 in the margin would break. The plan's hand table, with 0.79 V for both V_BE and 250 mV of
degeneration, gives 1.32 V.

Emitter follower
----------------

``cml_ef_1`` shifts L1 down by one V_BE with a follower, then by V_S across a resistor R_S to the
pull-down, a degenerated tail source on VB. Both pull-down collectors meet at one node under the
two R_S, so they sit at the pair's mean level and not at each side's. A diode-connected npn13G2
cannot take the place of R_S. Its V_BE falls by about 140 mV from -40 C to 105 C, while the
pull-down's V_CE must stay under 1.4 V at 3.15 V hot and its V_CB over -0.3 V at 2.85 V cold, and
no diode current meets both (design review R5). R_S is an rppd of the R_DEG width, so V_S follows
the bias current, which follows 1/R of rppd, and not the sheet. With joined collectors the
review's study 3 gave a window of 0.830 to 1.182 V for V_S + I*R_DEG with L1 inputs. We use
0.765 + 0.235 = 1.0 V.

The followers have two emitters each. With one, the clock sat about 20 mV lower, and the kit's
mismatch model took the tail's V_CB at the crossing past -0.3 V in about a quarter of the samples
(design review S1).

Buffer
------

``cml_buf_1`` takes L1 inputs, with a level-shift resistor R_S between its pair's emitters and its
tail (design review P1). Its deck drives the pair at L1, crossing at VCC - 0.1 V, and at the level
of ``cml_term50``, crossing at VCC - 0.15 V with 0.2 V peak per line. That is the top input
amplitude of about -4 dBm into 50 ohm, and it takes A 50 mV above VCC.

.. list-table::
   :header-rows: 1

   * - Rule
     - Device and point
     - Least margin (mV)
     - Condition
   * - V_CE on
     - tail, A at VCC + 50 mV
     - +121.8
     - hbt_bcs, res_wcs, 105 C, 3.15 V, V_REF 1.144 V
   * - V_CB on
     - input pair, A at VCC + 50 mV
     - +38.8
     - hbt_wcs, res_bcs, 105 C, 3.15 V, V_REF 1.156 V
   * - V_CB on
     - tail, input crossing at VCC - 0.15 V
     - +57.0
     - hbt_wcs, res_bcs, -40 C, 2.85 V, V_REF 1.156 V
   * - reverse V_EB off
     - input pair
     - +1380.5
     - hbt_bcs, res_wcs, 105 C, 2.85 V, V_REF 1.144 V
   * - V_CB on, mismatch
     - input pair, A at VCC + 50 mV
     - +15.5
     - hbt_wcs, res_bcs, 105 C, 3.15 V, V_REF 1.156 V
   * - V_CB on, mismatch
     - tail, input crossing at VCC - 0.15 V
     - -45.1
     - hbt_wcs, res_bcs, -40 C, 2.85 V, V_REF 1.156 V

By hand the pair's V_CB is the swing plus the 50 mV by which A passes VCC, -0.25 V, a margin of
50 mV. The run gives 38.8 to 48.7 mV over the full grid, because the swing reaches 211 mV.

Under mismatch the tail's V_CB at the input crossing breaks the rule: -45.1 mV in sample 5 of 30,
and under +8 mV in three more. The tail's collector sits V_S below the pair's emitters. V_S is the
tail current times R_S, and the tail current follows VB through R_DEG, so a shift of VB moves the
tail's V_CB by about 1 + R_S / R_DEG = 4.6 times as much. Sample 5 raises VB by 25 mV, which takes
the latch's tail from +61 to +32 mV. In the buffer it costs 114 mV by hand and 102 mV in the run.
The row ``buf_on_vcb_cold_mismatch`` fails until the buffer's level shift follows VB less steeply
or its nominal margin grows.

Flip-flop
---------

``cml_dff_1`` is two latch stacks, the master transparent while CLK is low. Its deck
(``benches/headroom/dff.cir``) starts with the clock at its crossing. There each latch shares its
tail between its track and latch pairs, and the track pair's full input outweighs the latch pair,
so each latch has the single operating point of its input. With a whole clock level the holding
latch would have two, and a balanced one. The clock falls only while D equals the master's value,
so the master never flips. The slave must flip at the rising edges into states 3 and 8, because a
flip-flop's output changes only there, and the DC sweep follows each flip through gmin stepping.

.. list-table::
   :header-rows: 1

   * - State
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
   * - CLK
     - crossing
     - 0
     - 0
     - 1
     - 1
     - 1
     - 0
     - 0
     - 1
     - 1
     - 1
     - 0
   * - D
     - 1
     - 1
     - 0
     - 0
     - 1
     - 0
     - 0
     - 1
     - 1
     - 0
     - 1
     - 1
   * - Q
     - 1
     - 1
     - 1
     - 0
     - 0
     - 0
     - 0
     - 0
     - 1
     - 1
     - 1
     - 1

The figures below are from the full-grid run with the flip-flop, and the reduced run gives the
same least on every row. No condition of the full grid has a wrong state.

.. list-table::
   :header-rows: 1

   * - Rule
     - Device and point
     - Least margin (mV)
     - Condition
   * - V_CE on
     - master's tail
     - +43.96
     - hbt_bcs, res_wcs, 105 C, 3.15 V, V_REF 1.144 V
   * - V_CB on
     - slave's tail, clock at its crossing
     - +61.12
     - hbt_wcs, res_bcs, -40 C, 2.85 V, V_REF 1.156 V
   * - V_CB off
     - master's clock pair
     - +3425.78
     - hbt_bcs, res_wcs, -40 C, 3.15 V, V_REF 1.156 V
   * - reverse V_EB off
     - slave's latch pair
     - +1385.63
     - hbt_bcs, res_wcs, 105 C, 3.15 V, V_REF 1.156 V

These are the latch's margins to within 0.2 mV. The flip-flop's sweeps cost about 3 s of CPU each,
and its 16 runs on the reduced grid add about 50 s of CPU to the bench.

Not covered yet
---------------

- Mismatch on the flip-flop, which has no mismatch rows. A run of 30 samples at each of its two
  least conditions (``signoff sim`` of ``headroom_dff`` with ``--samples 30``) gave +33.2 mV of
  V_CB (the slave's tail, sample 5) and +26.4 mV of V_CE (the master's tail, sample 23), with no
  wrong state, against +32 and +22 mV for the latch. In sample 11 at the V_CE condition the sweep
  stopped at the slave's second flip (STATE 7.4), where gmin and source stepping both failed, so
  that condition has 29 samples. A mismatch row on this deck would fail on such a sample, so the
  sweep must pass the flips in every sample first.
- ``cml_drv_1`` and the other cells of the plan, which join the bench when drawn.
- Mismatch on the V_CE rows of the buffer and the follower. A run of 30 samples at each row's least
  condition (``signoff sim`` with ``--samples 30``) gave +55.8 mV for the buffer's tail and
  +57.5 mV for the follower's pull-down, from +121.8 and +108.0 mV nominal. Both have a level-shift
  resistor that magnifies a shift of VB, as above.
- The demonstrator at the top of its input amplitude (design review R8).
- Transient dips at the clock edges and the VB bounce (design review S5), and the supply drop of
  a block (S3).
