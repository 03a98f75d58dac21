CI time
=======

The CI run must end within 60 minutes on a machine with two cores, so every part of it has a share of that time, and each bench is timed as it is built. A part over its share is made shorter before anything is added to it.

Shares
------

The measured times below come from ``.ci/run`` on a fresh clone of commit 6f0670a with ``../shared`` beside it and an empty HOME, every process pinned to two CPUs (``taskset -c 0,1``), on a machine that ran other simulations on its remaining CPUs for the first minutes only. The sense-amplifier rows run on the extracted amplifiers with wiring capacitance. Their time is the ``spec`` check of ``signoff run signoff/lane.toml`` (1777 s) less the bias and memory benches, taken from the span of each bench's run folders in that check (bias 24 s, memory 171 s).

.. list-table::
   :header-rows: 1

   * - part
     - measured
     - share
   * - install check, build (``make clean``, ``make -j2 all``) and ``make test`` (290 cases)
     - 726 s (over)
     - 6 min
   * - ``signoff run signoff/primitives.toml``, 34 cells with their five planted faults
     - 216 s (over)
     - 3 min
   * - sense-amplifier rows (offset over 30 samples at five corners and at ff_hot_high with the shared CLK driver, decision, kickback and compare at five corners)
     - about 1582 s (over)
     - 10 min
   * - the narrowed-pair fault's rerun of the offset rows
     - 206 s
     - 5 min
   * - the lane cells' drc, lvs and extraction, the layout check and its faults
     - 41 s (drc, lvs and extraction of the three amplifiers and the bias cell)
     - 3 min
   * - bias, transmitter, timing and memory benches
     - about 195 s (bias 24 s, memory 171 s)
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
     - 2926 s
     - 60 min

The offset rows now run 180 samples (30 at each of the five corners and 30 with the shared driver) where they ran 30, because the lane table gives them no corner. Before they were added, the offset bench was cut to about 0.45 of its CPU time a sample (8 trials at 20 ps against 12 at 10 ps) and the memory bench to about 0.47 (459 s in the run of e14db0a, 171 s here), but the sense-amplifier rows still take about 26 minutes against their 10, and the whole run 49 minutes of its 60 with the levels, prbs and ripple benches still to come. The driven rows run at ff_hot_high alone for that reason. The ``make test`` part took 726 s against 490 s in the run of bee587b. The tests of the offset bench run the known-shift case on the schematic, which the new search did not lengthen, and the rest of that difference was not traced. The primitives took 216 s against 161 s for the same cells and faults, so this machine was slower during that part. The earlier runs follow.

The same run on a fresh clone of commit 89f71a0 took 341 s for the install, build and test part, 122 s for the primitives, 791 s for the lane (615 s of rows, 175 s for the fault) and 1254 s in all, with the same figures. In the run of b5740f5 the install, build and test part was 7 s over its share. The two bypass faults' make test cases build, extract and run the kickback bench on the patched amplifier, about a minute each, and ``make test`` has no other part of that size; the part is to be shortened before anything is added to it. The memory bench leaves about 50 s of its part's share for the bias, transmitter and timing benches, which are not built. The lane's own sign-off took 880 s in all.

To fit the sense-amplifier rows on the extracted amplifier, the offset bench runs one search of 8 trials at a 20 ps step, and reads the trial 4.8 ns after the edge by sign (``doc/sense_amplifier.rst``, Offset bench). The memory bench runs 9 bisections at 20 ps instead of 11 at 10 ps. The decision row runs without the settling steps, which took nine tenths of the decision bench's time on the extracted cell and now run as the bench ``settle``. No sample, corner or amplifier was cut. On the schematic the offset change moved no trip by more than 0.069 mV over the same 30 samples (sigma by at most 0.009 mV), and the settling steps print the same figures as before when run on their own.

Parasitics
----------

Wiring resistance could not be used. The extracted ``toroid_sa`` holds about 9,000 resistors, 8,028 of them on VSSA, and one corner of the kickback bench took 14 minutes on one CPU against 37 s with capacitance alone. The sense-amplifier figures were therefore run both ways at tt and ss_hot_low on the layout of commit b5740f5: capacitance only in ``.ci/run`` above, and resistance and capacitance with ``signoff sim`` of a copy of ``signoff/lane.toml`` with ``parasitics = "rc"`` (offset over its first six samples only, because one sample takes several minutes).

.. list-table::
   :header-rows: 1

   * - figure
     - margin
     - c at tt
     - rc at tt
     - c at ss_hot_low
     - rc at ss_hot_low
   * - kickback (mV)
     - 10 less the figure
     - 6.55
     - 11.07
     - 6.39
     - 10.50
   * - decision_delay (ns)
     - missed
     - 2.19
     - 2.31
     - 4.19
     - 4.28
   * - kickback_vs_conventional
     - stretch
     - 0.404
     - 0.411
     - 0.288
     - 0.291
   * - energy_vs_conventional
     - stretch
     - 1.012
     - 1.011
     - 0.797
     - 0.796
   * - offset trips, samples 1 to 6 (mV)
     - 15 less the band
     - rc less c: +0.18 on average, 0.31 at most
     -
     - not run (tt only)
     -

Resistance moves the kickback by 4.5 mV at tt and 4.1 mV at ss_hot_low, against a tenth of the margin of 0.35 mV, and takes it over the row, so capacitance alone does not serve the kickback row and the row passes in ``signoff run`` on a figure that the resistive netlist exceeds (design review D9). With the resistors of VSSA removed from the resistive netlist of the layout before commit 7c7b4d2 the kick was 6.63 mV at tt, so the resistance of VSSA inside the cell causes it. The decision row misses either way and moved by 3 to 5%. The comparison ratios moved by under 2%. The offset trips moved by 0.18 mV on average and 0.31 mV at most, against a tenth of the band's margin of at least 0.15 mV (band within 13.52 mV of 15), so the offset band sits near that limit too. The lane keeps ``parasitics = "c"`` because resistance does not fit the shares, and the kickback row stays a named risk until the VSSA path is mended.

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
   * - offset bench (``benches/offset.tcl``, three ``toroid_sa``, 8 trials each)
     - 30 samples at each of the five corners, 30 more at ff_hot_high with the shared CLK driver, and 30 at tt under the planted fault
     - 16 to 19 s of CPU a sample on the extracted amplifier (tt, ss_hot_low, ff_hot_high, one sample each while ``make test`` ran on four other CPUs)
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
