CI time
=======

Each bench is timed as it is built, so that the whole CI run can be kept within 60 minutes on two cores. The figures below are wall-clock times on the design machine, every one but the sense-amplifier benches with its processes pinned to two CPUs (``taskset -c 0,1``). The whole run and both ``signoff run`` were timed on a fresh clone of commit 29440f2 with an empty HOME (``.ci/run``), ``make -j2 all`` on a fresh clone of commit 9c77b43, and ``make test`` again on the clone of commit 273a6ff after its CI run, with everything built. The sense-amplifier benches were timed on the tree of commit 29440f2 with ``signoff sim -j 1`` pinned to one CPU, signoff's own start included, while the CI run used two other CPUs. The other steps were timed one by one on a clone of commit 3e0f2c2, whose transmitter case had two segments per unit, and ``make headroom`` on commit 4da971b.

.. list-table::
   :header-rows: 1

   * - step
     - runs
     - time
   * - ``make -j2 all`` (32 cells of the four primitives, GDS and schematic)
     - once
     - 10.8 s
   * - ``make test`` (204 cases, with short ngspice runs, the geometry fixtures, the sense-amplifier benches' own tests and the headroom study)
     - once
     - 189.5 s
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
   * - offset bench (``benches/offset.tcl``, three ``toroid_sa``, 32 trials each)
     - 30 samples at tt, and again under the planted fault
     - 37.4 s for two samples
   * - kickback bench (``benches/kickback.tcl``, twelve ``toroid_sa`` on four stand-in receivers)
     - five corners
     - 12.8 s at tt, 17.7 s at ss_hot_low
   * - decision bench (``benches/decision.tcl``, six amplifiers, then the settling steps with eighteen on six receivers)
     - five corners
     - 19.5 s at tt, 18.8 s at ss_hot_low
   * - comparison bench (``benches/compare.tcl``, twelve amplifiers of each thesis cell)
     - five corners
     - 16.3 s at tt, 19.0 s at ss_hot_low
   * - preamplifier bench (``benches/preamp.tcl``), not run by ``signoff run``
     - with ``signoff sim`` only
     - about 1 s
   * - ``signoff run signoff/lane.toml``, three schematics and the planted fault narrow_input_pair
     - once
     - 707 s
   * - ``.ci/run`` on a fresh clone
     - once
     - 1124 s, of which the two ``signoff run`` took 128 s (primitives) and 707 s (lane), and the rest (289 s) the install check, the build and ``make test`` (230 cases)

The mirror cells were first extracted with wiring resistance (``parasitics = "rc"``, about 44,000 resistors for the eight cells), and one corner of the mirror bench then took 6.5 minutes. The resistance moved no ratio figure by more than 0.025 percentage points against the schematic, so the mirrors are extracted with capacitance only.

The prbs and ripple benches are not built, so the estimate of the review (prbs and ripple at five corners, about 150 CPU minutes) is still to be checked against this table.
