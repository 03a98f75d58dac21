CI time
=======

Each bench is timed as it is built, so that the whole CI run can be kept within 60 minutes on two cores. The figures below are wall-clock times on the design machine. The whole run was timed on a fresh clone with an empty HOME (``.ci/run``), and ``signoff run`` was also timed alone with its processes pinned to two CPUs (``taskset -c 0,1``).

.. list-table::
   :header-rows: 1

   * - step
     - runs
     - time
   * - ``make -j2 primitives`` (eight pair cells, GDS and schematic)
     - once
     - 1.9 s
   * - ``make test`` (36 cases, one short ngspice run)
     - once
     - 5.8 s
   * - geometry bench (``checks/geometry.py``, eight cells)
     - once per corner row, no simulation
     - 0.3 s
   * - pair bench (``scripts/pair_bench.tcl``, eight cells in one deck)
     - three corners
     - 0.8 s each
   * - ``signoff run signoff/primitives.toml`` on two pinned CPUs
     - once
     - 19 s
   * - ``.ci/run`` on a fresh clone, on two pinned CPUs
     - once
     - 24 s, of which ``signoff run`` took 17 s

The lane benches are not built, so the estimate of the review (prbs and ripple at five corners, about 150 CPU minutes) is still to be checked against this table.
