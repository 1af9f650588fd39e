CI budget
=========

CI must end within 60 minutes on a 2-core machine. We measure each stage on a clean clone under
``taskset -c 0,1``, with an empty HOME, and renew the table whenever a stage is added.

Stages that exist
-----------------

Measured on a clean clone of the landing with the design-review changes (row template,
``cml_bias``, ``cml_latch_1``), one stage at a time::

    git clone . /tmp/ci && cd /tmp/ci && export HOME=$(mktemp -d)
    taskset -c 0,1 make build/venv/bin/pytest
    taskset -c 0,1 make library
    taskset -c 0,1 build/venv/bin/python -m pytest -q tests
    taskset -c 0,1 signoff run signoff/cells.toml

.. list-table::
   :header-rows: 1

   * - Stage
     - Plan estimate (core-minutes)
     - Measured wall time on 2 cores
   * - Tool check and installs (venv with pytest)
     - 2
     - 9 s
   * - Layouts and LEF (two cells and the site)
     - 3
     - 2 s
   * - pytest (153 tests)
     - 3
     - 7 s
   * - ``signoff run`` of the cells (drc, lvs, pex, lef, original, abutment, rebuilt, one
       fault)
     - 40
     - 29 s
   * - Whole ``.ci/run`` (``/usr/bin/time taskset -c 0,1 bash .ci/run``)
     -
     - 42 s wall, 63 s of CPU

Within ``signoff run`` the kit's DRC took 23 s and the abutment array 25 s, run side by side.
Extraction, LVS and the planted fault took under 5 s together. The same stage took 48 s in the
first landing's measurement, so we read these times as good to about a factor of 1.5.

Two studies run outside CI, on demand, and are not in the budget: ``make pitch-sweep`` (about
4.5 minutes, most of it one DRC run) and ``make review-study`` (about 2.5 minutes, two ngspice
runs at a time).

Stages not built yet
--------------------

Characterisation (20 core-minutes), the OpenROAD block and GDS merge (6), the headroom bench
(5), the critical charge at I_U (11) and the demonstrator benches (18) come with their steps of
the plan. With the plan's estimates CI would take about 54 minutes on two cores, so every issue
that adds a stage measures it here.
