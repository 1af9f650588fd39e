Characterisation
================

The Liberty views of the row cells come from ngspice runs on the netlists that ``signoff extract``
writes, the same netlists that sign-off simulates again in its logic and arcs checks. ``make lib``
runs ``bottomrail/characterise.py`` for the corners ``tt`` and ``slow`` of ``signoff/cells.toml``
and writes ``build/lib/bottomrail_<corner>.lib``; ``bottomrail/verilog.py`` then writes the Verilog
models of ``build/verilog`` from the typical Liberty. ``make views`` copies both into ``lib/`` and
``verilog/``, and sign-off's rebuilt check compares the committed files with a fresh build.

Test fixture
------------

Each run instantiates the extracted cell with the fixture of its ``[[cell]]`` entry in
``signoff/cells.toml``, so the characteriser and sign-off bias the cell alike. In the fixtures of the
logic cells ``cml_bias`` and its reference ``iref_ref`` hang on a supply of their own (VCCB), so the
supply VCC carries the cell's own current only.

* Every input pair is driven by two straight ramps between the pin levels that ``signoff/cells.toml``
  gives (L1 at VCC - 0.2 V to VCC, L2 at VCC - 1.1 V to VCC - 0.9 V). Both pins of a pair switch
  together, and a ramp that is ``s`` long from 10 to 90 % is ``s / 0.8`` long in all.
* Each output pin is loaded by its own capacitor to VEE of the table's load, so a pair carries twice
  the load.
* Gear integration with ``reltol = 1e-4`` and a largest step of 1 ps, one thread per ngspice
  process and one folder per job under ``build/char/<corner>/<cell>/``.

Thresholds
----------

A delay runs from the input crossing 50 % of its drive levels to the output crossing 50 % of its own
swing, from its value where the input edge starts to its settled end. Transitions are 10 to 90 % of
that swing. The Liberty states these thresholds, and sign-off measures with the same ones. An output
counts as settled when it moves by less than 1 % of the input swing over the last 50 ps of a run;
a run that does not settle stops the characterisation.

Tables
------

.. list-table::
   :header-rows: 1

   * - Table
     - Index 1
     - Index 2
   * - delay, transition, energy
     - input transition 5, 15, 40 and 100 ps
     - load 1, 4, 12 and 30 fF per output pin
   * - setup, hold
     - clock transition 10 and 40 ps
     - data transition 10 and 40 ps

Each entry is the slowest run at its grid point over every state of the other inputs under which
the output follows the related pin. A non-unate arc (the select of ``cml_mux2_1``, the clock of
``cml_latch_1``) takes both input edges, and each output edge takes the slower of the two.

``cml_latch_1`` has three kinds of arc:

* D to Q while CLK is high, a positive-unate arc;
* CLK to Q on the rising edge, measured after the latch has held the old data with CLK low and seen
  D change, so Q moves when CLK opens the latch;
* setup and hold of D against the falling edge of CLK (``setup_falling``, ``hold_falling``).

``cml_dff_1`` has one delay arc, CLK to Q on the rising edge, measured after the flip-flop has
taken the old data on an earlier rising edge and seen D change with CLK low. Its setup and hold are
taken against the rising edge of CLK (``setup_rising``, ``hold_rising``), with Q holding the old
data before the edge, so for setup Q must take the new data and for hold it must stand.

Setup and hold are found in rounds. Each round runs seven offsets of the data edge against the clock
edge (50 % to 50 %) across the current bracket in one ngspice process, and keeps the two around the
change. Three rounds narrow 60 ps to 0.28 ps, and the table takes the passing end. A change outside
the first bracket stops the characterisation. For setup the
latch tracks the old data and must hold the new data with at least half the swing once CLK has
fallen. For hold it must keep the data it tracked while D moves away, and neither output may move by
half its swing at any time, because a glitch of that size upsets the next stage.

Power and capacitance
---------------------

* Leakage is the static power of VCC and the input drives in each state. The held states of the
  latch are reached through a falling clock edge. The static current of a CML cell does not depend
  on its state, so the states differ by less than 0.1 %.
* The energy tables hold the energy that VCC and the drives deliver from the input edge to the end
  of the run beyond the static power, less C VCC² of the load on the output that rises, because the
  tools add that term for the load. A current-steering output draws no net charge from VCC when it
  switches, so the tables are negative and close to -C VCC². The whole event stands on the primary
  output (Y, Q), and the complement has no internal power, so a pair is not counted twice.
* The capacitance of a signal pin is the charge into it over its swing on a 40 ps edge with 1 fF on
  each output, the DC base current before and after the edge removed, and the largest over the
  runs. VB and IREF are bias pins; their capacitance is Im(Y) / omega at 1 GHz from an AC run with
  the cell biased.

Gain
----

The differential gain of ``cml_buf_1`` is taken at its input crossing, both inputs 150 mV below
VCC (the lines of ``cml_term50``), from an AC run at 1 GHz with 4 fF on each output. At 1 GHz the
HBT model's self-heating no longer follows the signal (at 1 MHz the gain is 5 to 6 % lower), and the
output pole is still far away. ``--check-figures`` compares it at tt with R_C / (V_T / I_C + R_E),
with I_C half the tail current and R_E the model card's emitter resistance of one emitter. The
level-shift resistor carries the tail current to both emitters and does not degenerate the
differential gain.

Maximum rate
------------

A 1010 pattern with 5 ps edges drives the data pin of the cell (A of ``cml_ef_1``, D of
``cml_latch_1`` with CLK high, D0 of ``cml_mux2_1`` with S low, A of ``cml_buf_1``) at 10 to
140 Gbit/s, with 4 fF on each output. ``cml_dff_1`` is clocked once a bit, half a bit after each data
edge, up to the rate at which a clock half period still holds a whole edge (70 Gbit/s). The maximum rate is the rate, interpolated on that ladder, at which the output swing
falls to 80 % of the static swing. ``cml_ef_1`` keeps its swing up to the top of the ladder, where
the pattern's own edges fill most of a bit, so its datasheet gives the top of the ladder as a
bound. ``python3 -m bottomrail.datasheet --check-figures`` compares the rate once with a hand value
(a single-pole output with a 10 to 90 % time t keeps 80 % of its swing at a bit of t) and the swing
with I R_L.

Verilog models
--------------

The models take their function from the Liberty, and each delay, setup and hold is the typical
corner's table entry at 15 ps input transition and 4 fF load (40 ps clock and data transitions for
constraints). The generator names that entry in the header of every file. A model reads only the
true pin of each input pair, because a block simulation with unequal rise and fall delays sees the
two pins equal for a few picoseconds at every edge.

Not characterised
-----------------

* Internal power of the input pins, and the energy of the complement outputs, which stands on the
  primary output.
* Arcs conditioned by ``when``; every entry is the slowest state instead.
* ``cml_bias`` has no logic. Its Liberty holds its area, its static power and the capacitance of
  IREF, and the tail-current bench of ``signoff/cells.toml`` stands in for its logic and arcs.
