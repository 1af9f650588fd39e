CI budget
=========

CI must end within 60 minutes on a 2-core machine. We measure each stage on a clean clone under
``taskset -c 0,1``, with an empty HOME, and renew the table whenever a stage is added.

Stages that exist
-----------------

Measured on a clean clone of the landing that added the routed block, with the whole ``.ci/run``
and then the block flow and each configuration alone, and the whole ``.ci/run`` again at the
review repairs, at the sizing step and at the characterisation (there each stage from the times
its outputs were written)::

    git clone . /tmp/ci && cd /tmp/ci
    HOME=$(mktemp -d) /usr/bin/time -v taskset -c 0,1 bash .ci/run
    rm -rf build/block && taskset -c 0,1 make block
    taskset -c 0,1 signoff run signoff/demo.toml
    taskset -c 0,1 signoff run signoff/cells.toml
    taskset -c 0,1 signoff run signoff/headroom.toml

.. list-table::
   :header-rows: 1

   * - Stage
     - Plan estimate (core-minutes)
     - Measured on 2 cores
   * - Tool check and installs (venv with pytest), layouts, LEF, EM probes, extraction
     - 5
     - 33 s
   * - Characterisation of the four cells at tt and slow (``make lib``, 61bb0a2)
     - 20
     - 516 s wall on 2 cores (170 s at tt, 346 s at slow), about 17 core-minutes; the slow corner
       takes twice as long, mostly in the setup and hold searches of the latch
   * - pytest (1721 pass and 8 are listed misses at 61bb0a2; 1434 and 12 at the sizing step)
     - 3
     - 170 s
   * - EM check of the four cells, level and EM checks of the block
     - (in the above)
     - 2 s
   * - OpenROAD block and GDS merge (``make block``)
     - 6
     - 95 s wall, 180 s of CPU (3.0 core-minutes), most of it in the detailed router's pin
       access
   * - ``signoff run`` of the cells (drc, lvs, pex, lef, original, abutment, routed block,
       logic, liberty and arcs at tt and slow, the tail-current bench of ``cml_bias`` in place of
       its logic, the divide-by-2 and tail-current spec rows at tt and slow, rebuilt, three faults)
     - 40
     - 198 s wall with logic, liberty and arcs (61bb0a2, arcs alone 164 s); 120 s with the
       tail-current bench and its fault; 95 s at the sizing step
   * - Headroom bench, ``signoff run signoff/headroom.toml`` (drc, lvs, pex and lef again,
       216 DC sweeps over the corners, 120 mismatch samples, the planted select swap)
     - 5
     - 379 s wall at 61bb0a2; 316 s wall at the sizing step; 254 s wall and 431 s of CPU before it
   * - ``signoff run signoff/demo.toml`` (drc, lvs, pex of the block, the supply bench at three
       corners)
     - 18 with its later benches
     - 27 s wall
   * - Whole ``.ci/run``
     -
     - 1420 s for ``make test`` (23:40 for the whole run, 2217 s of user CPU) with the
       characterisation (61bb0a2); 779 s (12:59) with the tail-current bench (eb7b5fc);
       711 s and 1191 s of CPU at the sizing step (877e29c); 570 s with the
       first part of the sizing study, 558 s wall and 952 s of CPU at the review repairs, 470 s
       and 835 s at the routed block

The headroom stage uses about 7 core-minutes against the plan's 5. Each DC sweep of an extracted
cell with ``cml_bias`` and a follower takes about 1.2 core-seconds. The mismatch rows (4 rows, 90
sweeps, since rows on one bench and condition share their runs) cost about 2 core-minutes, and
the planted fault reruns the 72 conditions of the row it must fail. The stage grows by about
1.5 core-minutes with each cell added to the bench.

The sizing study (``make sizing``, doc/sizing.rst) is not a CI stage. Its first run on the sized
library took 886 s of wall time on 8 cores and 81 minutes of CPU, about 41 minutes on two cores;
a run that finds nothing changed takes under a minute. Its spec rows run in the cells'
``signoff run`` above.

Stages not built yet
--------------------

The critical charge at I_U (11 core-minutes) and the demonstrator's dividing benches (18) come
with their steps of the plan. Characterisation and the cells' sign-off grow with each cell, by
about 3 core-minutes for a cell of one tail. The block flow grows with each cell that joins the
block, mostly in pin access. CI takes about 39 core-minutes now (make test 1420 s on two cores);
with the two stages still to come that gives about 68 core-minutes, 34 minutes on two cores,
before the seven cells still to come. The headroom bench would grow by about
10 core-minutes with the seven cells still to come, which puts the total near 59 minutes. Before
that, the bench must run its full grid of conditions only where a margin is within reach of its
limit, which the design review asks to be shown from monotonic behaviour first (finding S7).
