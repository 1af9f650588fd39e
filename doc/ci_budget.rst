CI budget
=========

CI must end within 60 minutes on a 2-core machine. We measure each stage on a clean clone under
``taskset -c 0,1``, with an empty HOME, and renew the table whenever a stage is added.

Stages that exist
-----------------

Measured on a clean clone of the landing that added ``cml_ef_1``, ``cml_mux2_1``, the headroom
bench and the level and EM checks, one stage at a time::

    git clone . /tmp/ci && cd /tmp/ci && export HOME=$(mktemp -d)
    taskset -c 0,1 make build/venv/bin/pytest
    taskset -c 0,1 make library
    taskset -c 0,1 make extract
    taskset -c 0,1 build/venv/bin/python -m pytest -q tests
    taskset -c 0,1 make em
    taskset -c 0,1 signoff run signoff/cells.toml
    taskset -c 0,1 signoff run signoff/headroom.toml

.. list-table::
   :header-rows: 1

   * - Stage
     - Plan estimate (core-minutes)
     - Measured wall time on 2 cores
   * - Tool check and installs (venv with pytest)
     - 2
     - 11 s
   * - Layouts, LEF and EM probes (four cells and the site), extraction
     - 3
     - 5 s and 3 s
   * - pytest (503 tests, among them one ngspice run of the latch; with the range-end tests
       557 pass and 15 are listed misses, 18 s within the whole clean-clone ``.ci/run``)
     - 3
     - 15 s
   * - EM check of the four cells
     - (in the above)
     - 1 s
   * - ``signoff run`` of the cells (drc, lvs, pex, lef, original, abutment, rebuilt, two faults)
     - 40
     - 52 s
   * - Headroom bench, ``signoff run signoff/headroom.toml`` (drc, lvs, pex and lef again,
       216 DC sweeps over the corners, 120 mismatch samples, the planted select swap)
     - 5
     - 279 s
   * - Whole ``.ci/run`` (``/usr/bin/time -v taskset -c 0,1 bash .ci/run``)
     -
     - 350 s wall, 630 s of CPU

Within the headroom run the spec rows took 218 s and the planted fault 60 s, both on two cores,
so the stage uses about 9 core-minutes against the plan's 5. Each DC sweep of an extracted cell
with ``cml_bias`` and a follower takes about 1.2 core-seconds. The mismatch rows (4 rows, 90
sweeps, since rows on one bench and condition share their runs) cost about 2 core-minutes, and
the planted fault reruns the 72 conditions of the row it must fail. The stage grows by about
1.5 core-minutes with each cell added to the bench.

Stages not built yet
--------------------

Characterisation (20 core-minutes), the OpenROAD block and GDS merge (6), the critical charge at
I_U (11) and the demonstrator benches (18) come with their steps of the plan, and the cells'
sign-off grows towards its estimate of 40 as logic, arcs and the routed block start to run. With
those estimates and the headroom bench at its measured 9 core-minutes, CI would take about 112
core-minutes, 56 minutes on two cores. The headroom bench would reach about 20 core-minutes with
the seven cells still to come, which puts the total past 60 minutes. Before that, the bench must
run its full grid of conditions only where a margin is within reach of its limit, which the
design review asks to be shown from monotonic behaviour first (finding S7).
