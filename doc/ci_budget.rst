CI budget
=========

CI must end within 60 minutes on a 2-core machine. We measure each stage on a clean clone under
``taskset -c 0,1``, with an empty HOME, and renew the table whenever a stage is added.

Stages that exist
-----------------

Measured on a clean clone of the landing that added the routed block, with the whole ``.ci/run``
and then the block flow and each configuration alone, and the whole ``.ci/run`` again at the
review repairs and at the sizing step (there each stage from the times its outputs were
written)::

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
     - the rest of ``make test``, about 20 s
   * - pytest (1434 pass and 12 are listed misses, with the sizing bench's real ngspice runs; 151 s
       before the planted-bug cases of the sizing study, 89 s before its checks)
     - 3
     - 174 s
   * - EM check of the four cells, level and EM checks of the block
     - (in the above)
     - 2 s
   * - OpenROAD block and GDS merge (``make block``)
     - 6
     - 95 s wall, 180 s of CPU (3.0 core-minutes), most of it in the detailed router's pin
       access
   * - ``signoff run`` of the cells (drc, lvs, pex, lef, original, abutment, routed block,
       the tail-current bench of ``cml_bias`` in place of its logic, the divide-by-2 and
       tail-current spec rows at tt and slow, rebuilt, three faults)
     - 40
     - 120 s wall with the tail-current bench and its fault; 95 s at the sizing step, of which
       the spec rows run 86 s beside the other checks; 60 s wall and 100 s of CPU before them
   * - Headroom bench, ``signoff run signoff/headroom.toml`` (drc, lvs, pex and lef again,
       216 DC sweeps over the corners, 120 mismatch samples, the planted select swap)
     - 5
     - 316 s wall at the sizing step; 254 s wall and 431 s of CPU before it
   * - ``signoff run signoff/demo.toml`` (drc, lvs, pex of the block, the supply bench at three
       corners)
     - 18 with its later benches
     - 27 s wall
   * - Whole ``.ci/run``
     -
     - 779 s for ``make test`` (12:59 for the whole run) with the tail-current bench (eb7b5fc);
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

Characterisation (20 core-minutes), the critical charge at I_U (11) and the demonstrator's
dividing benches (18) come with their steps of the plan, and the cells' sign-off grows towards
its estimate of 40 as logic and arcs start to run. The block flow grows with each cell that joins
the block, mostly in pin access. Added to the 20 core-minutes that CI takes now, those estimates
give about 107 core-minutes, 54 minutes on two cores. The headroom bench would grow by about
10 core-minutes with the seven cells still to come, which puts the total near 59 minutes. Before
that, the bench must run its full grid of conditions only where a margin is within reach of its
limit, which the design review asks to be shown from monotonic behaviour first (finding S7).
