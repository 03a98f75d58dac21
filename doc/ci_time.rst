CI time
=======

Each bench is timed as it is built, so that the whole CI run can be kept within 60 minutes on two cores. The figures below are wall-clock times on the design machine, every one with its processes pinned to two CPUs (``taskset -c 0,1``). The whole run and ``signoff run`` were timed on a fresh clone of commit 9c77b43 with an empty HOME (``.ci/run``), and ``make -j2 all`` and ``make test`` one after the other on another fresh clone of that commit. The other steps were timed one by one on a clone of commit 3e0f2c2, whose transmitter case had two segments per unit, and ``make headroom`` on commit 4da971b.

.. list-table::
   :header-rows: 1

   * - step
     - runs
     - time
   * - ``make -j2 all`` (32 cells of the four primitives, GDS and schematic)
     - once
     - 10.8 s
   * - ``make test`` (165 cases, with short ngspice runs, ten extractions, the geometry fixtures and the headroom study)
     - once
     - 87.8 s
   * - ``make headroom`` (six corners, 41 points each)
     - once, inside ``make test``
     - 2.7 s
   * - geometry bench (``checks/geometry.py``, 31 cells)
     - once per corner row, no simulation
     - under 1 s
   * - pair bench (``scripts/pair_bench.tcl``, eight cells in one deck)
     - three corners
     - 0.8 s each
   * - mirror bench (``scripts/mirror_bench.tcl``, one deck per cell), with ``signoff sim``
     - three corners
     - 14 to 24 s each
   * - wire bench (``scripts/wire_bench.tcl``, one deck per cell), with ``signoff sim`` at tt on commit 9c77b43
     - three corners
     - 9.9 s for one corner, the extraction of the eight shielded cells included
   * - ``signoff run signoff/primitives.toml``, 32 cells, with the wire bench and five planted faults
     - once
     - 173 s, of which the faults took 132 s
   * - ``.ci/run`` on a fresh clone
     - once
     - 259 s, of which ``signoff run`` took 173 s

The mirror cells were first extracted with wiring resistance (``parasitics = "rc"``, about 44,000 resistors for the eight cells), and one corner of the mirror bench then took 6.5 minutes. The resistance moved no ratio figure by more than 0.025 percentage points against the schematic, so the mirrors are extracted with capacitance only.

The lane benches are not built, so the estimate of the review (prbs and ripple at five corners, about 150 CPU minutes) is still to be checked against this table.
