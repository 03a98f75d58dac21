CI time
=======

Each bench is timed as it is built, so that the whole CI run can be kept within 60 minutes on two cores. The figures below are wall-clock times on the design machine, every one with its processes pinned to two CPUs (``taskset -c 0,1``). The whole run and ``make test`` were timed on a fresh clone of commit 1e9d0e7 with an empty HOME (``.ci/run``). The other steps were timed one by one on a clone of commit 3e0f2c2, whose transmitter case had two segments per unit, and ``make headroom`` on commit 4da971b.

.. list-table::
   :header-rows: 1

   * - step
     - runs
     - time
   * - ``make -j2 all`` (eight pair and eight mirror cells, GDS and schematic)
     - once
     - 4.8 s
   * - ``make test`` (84 cases, with short ngspice runs, three extractions and the headroom study)
     - once
     - 24.2 s
   * - ``make headroom`` (six corners, 41 points each)
     - once, inside ``make test``
     - 2.7 s
   * - geometry bench (``checks/geometry.py``, sixteen cells)
     - once per corner row, no simulation
     - under 1 s
   * - pair bench (``scripts/pair_bench.tcl``, eight cells in one deck)
     - three corners
     - 0.8 s each
   * - mirror bench (``scripts/mirror_bench.tcl``, one deck per cell), with ``signoff sim``
     - three corners
     - 14 to 24 s each
   * - ``signoff run signoff/primitives.toml``, including the three planted faults
     - once
     - 88 s
   * - ``.ci/run`` on a fresh clone
     - once
     - 125 s, of which ``signoff run`` took 88 s

The mirror cells were first extracted with wiring resistance (``parasitics = "rc"``, about 44,000 resistors for the eight cells), and one corner of the mirror bench then took 6.5 minutes. The resistance moved no ratio figure by more than 0.025 percentage points against the schematic, so the mirrors are extracted with capacitance only.

The lane benches are not built, so the estimate of the review (prbs and ripple at five corners, about 150 CPU minutes) is still to be checked against this table.
