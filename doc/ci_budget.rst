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
   * - Characterisation of the six cells at tt and slow (``taskset -c 0,1 make lib`` on the tree of
       this landing, with the shorter setup and hold runs)
     - 20
     - 487 s wall in the clean-clone run at 46868d5 (146 s at tt, 341 s at slow), about 16
       core-minutes; 541 s for ``taskset -c 0,1 make lib`` in the working tree; 671 s at 5f09a12
       before the setup and hold runs were shortened; four cells took 516 s at 61bb0a2. The slow
       corner takes twice as long, mostly in the setup and hold searches of the latch and the
       flip-flop
   * - pytest (2143 pass and 10 are listed misses at 5f09a12; 1721 and 8 at 61bb0a2)
     - 3
     - 249 s at 5f09a12, of which about 45 s are the block EM tests that run the floorplan step;
       170 s at 61bb0a2
   * - EM check of the four cells, level and EM checks of the block
     - (in the above)
     - 2 s
   * - OpenROAD block and GDS merge (``make block``)
     - 6
     - about 120 s wall at 5f09a12 with four rows, the flip-flop and the buffers; 95 s wall and
       180 s of CPU with three rows, most of it in the detailed router's pin access
   * - ``signoff run`` of the cells (drc, lvs, pex, lef, original, abutment, routed block,
       logic, liberty and arcs at tt and slow, the tail-current bench of ``cml_bias`` in place of
       its logic, the divide-by-2 and tail-current spec rows at tt and slow, rebuilt, three faults)
     - 40
     - 323 s wall at 46868d5 and 336 s at 5f09a12 with six cells, the flip-flop divider and limiter spec rows (arcs
       280 s, spec 296 s, side by side); 198 s with four cells at 61bb0a2; 120 s with the
       tail-current bench and its fault; 95 s at the sizing step
   * - Headroom bench, ``signoff run signoff/headroom.toml`` (drc, lvs, pex and lef again, the
       reduced grid of doc/headroom.rst, 150 mismatch samples, the planted select swap)
     - 5
     - 209 s wall at 46868d5 and 221 s at 5f09a12 with six cells on the reduced grid; 379 s wall at 61bb0a2 with four
       cells on the full grid; 316 s wall at the sizing step
   * - ``signoff run signoff/demo.toml`` (drc, lvs, pex of the block, the supply bench at three
       corners)
     - 18 with its later benches
     - 31 s wall at 5f09a12; 27 s before
   * - Whole ``.ci/run``
     -
     - 1382 s for ``make test`` (23:03 for the whole run, 2296 s of user CPU) at 054776f, the last
       landing of the flip-flop and the buffer; 1434 s (23:54, 2372 s) at 46868d5, with the
       shorter setup and hold runs; 1668 s (27:48, 2743 s) at
       5f09a12; 1420 s (23:40, 2217 s of user CPU) with the characterisation
       (61bb0a2); 779 s (12:59) with the tail-current bench (eb7b5fc);
       711 s and 1191 s of CPU at the sizing step (877e29c); 570 s with the
       first part of the sizing study, 558 s wall and 952 s of CPU at the review repairs, 470 s
       and 835 s at the routed block

The headroom stage runs on the reduced grid, which a full-grid run shows to hold every row's
least (doc/headroom.rst), and still uses about 6 core-minutes against the plan's 5. Each DC sweep of
an extracted cell with ``cml_bias`` and a follower takes about 1.2 core-seconds, and a flip-flop
sweep about 3. The mismatch samples (150 of its 246 sweeps) dominate the stage, which the
reduction does not touch, and the planted fault reruns the conditions of the row it must fail.

The sizing study (``make sizing``, doc/sizing.rst) is not a CI stage. Its first run on the sized
library took 886 s of wall time on 8 cores and 81 minutes of CPU, about 41 minutes on two cores;
a run that finds nothing changed takes under a minute. Its spec rows run in the cells'
``signoff run`` above.

Stages not built yet
--------------------

The critical charge at I_U (11 core-minutes) and the demonstrator's dividing benches (18) come
with their steps of the plan. Characterisation, the cells' sign-off and the headroom bench grow
with each cell, by about 3, 2 and 1 core-minutes for a cell of one tail, and a flip-flop costs
about twice that. The block flow grows with each cell that joins the block, mostly in pin access.
CI takes about 42 core-minutes now (make test 1434 s on two cores, 46868d5). With the two stages
still to come that gives about 71 core-minutes, 36 minutes on two cores, and the five cells still
to come (the XOR, the 4:1 tree, the static input cell, the termination and the driver) add about
25 more, near 48 minutes on two cores. Before they land, the characterisation grid and the
mismatch samples of the headroom bench are where the stage times must come down.
