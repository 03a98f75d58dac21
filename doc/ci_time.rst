CI time
=======

The CI run must end within 60 minutes on a machine with two cores, so every part of it has a share of that time, and each bench is timed as it is built. A part over its share is made shorter before anything is added to it.

Shares
------

The measured times below come from ``.ci/run`` on a fresh clone of commit e4ab358 with ``../shared`` beside it and an empty HOME, every process pinned to two CPUs (``taskset -c 0,1``). The sense-amplifier rows and the narrowed-pair fault are the ``spec`` and ``faults`` checks of ``signoff run signoff/lane.toml``, as signoff prints their times. In that run the amplifiers are still schematics.

.. list-table::
   :header-rows: 1

   * - part
     - measured
     - share
   * - install check, build (``make clean``, ``make -j2 all``) and ``make test`` (230 cases)
     - 226 s
     - 6 min
   * - ``signoff run signoff/primitives.toml``, 32 cells with their five planted faults
     - 132 s
     - 3 min
   * - sense-amplifier rows (offset over 30 samples at tt, decision, kickback and compare at five corners)
     - 441 s
     - 10 min
   * - the narrowed-pair fault's rerun of the offset rows
     - 355 s
     - 5 min
   * - the lane cells' drc, lvs and extraction, the layout check and its faults
     - not built
     - 3 min
   * - bias, transmitter, timing and memory benches
     - not built
     - 4 min
   * - levels over five corners and 30 mismatch samples, and its fault
     - not built
     - 5 min
   * - prbs with energy at five corners, and the removed-unit fault
     - not built
     - 12 min
   * - ripple at five corners
     - not built
     - 8 min
   * - slack
     -
     - 4 min
   * - whole run
     - 1155 s
     - 60 min

The narrowed-pair fault's rerun is 55 s over its share. It reruns the 30 offset samples of the patched amplifier, and the offset search is shortened when the amplifier is extracted (``toroid:cell:sa``), before the fault is moved onto the drawn pair. The lane's own sign-off took 797 s in all.

Benches
-------

Each bench was timed as it was built, on the design machine, with its processes pinned to two CPUs unless the row says otherwise. ``make -j2 all`` was timed on a fresh clone of commit 9c77b43, ``make test`` again on the clone of commit 273a6ff after its CI run, with everything built, and the primitives' benches one by one on a clone of commit 3e0f2c2, whose transmitter case had two segments per unit. ``make headroom`` was timed on commit 4da971b. The sense-amplifier benches were timed on the tree of commit 29440f2 with ``signoff sim -j 1`` pinned to one CPU, signoff's own start included, while a CI run used two other CPUs. Moving the benches from ``scripts/`` to ``benches/`` (commit f7aebe0) changed no printed figure in ``signoff sim`` of the pair, mirror and wire benches at tt, ``make headroom`` or ``make aspect``.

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
   * - pair bench (``benches/pair.tcl``, eight cells in one deck)
     - three corners
     - 0.8 s each
   * - mirror bench (``benches/mirror.tcl``, one deck per cell), with ``signoff sim``
     - three corners
     - 14 to 24 s each
   * - wire bench (``benches/wire.tcl``, one deck per cell), with ``signoff sim`` at tt on commit 9c77b43
     - three corners
     - 9.9 s for one corner, the extraction of the eight shielded cells included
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

The mirror cells were first extracted with wiring resistance (``parasitics = "rc"``, about 44,000 resistors for the eight cells), and one corner of the mirror bench then took 6.5 minutes. The resistance moved no ratio figure by more than 0.025 percentage points against the schematic, so the mirrors are extracted with capacitance only.

The prbs and ripple benches are not built, so the estimate of the review (prbs and ripple at five corners, about 150 CPU minutes) is still to be checked against this table.
