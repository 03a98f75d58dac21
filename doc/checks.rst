Checks and benches of the primitives
====================================

Geometry check
--------------

``checks/geometry.py`` reads the GDS of a pair and its parameter set. It extracts connectivity with KLayout from diffusion up to met3 and the port labels, and takes every poly over diffusion as a gate. A device belongs to A or B by the net of its gate (GA or GB) and is a dummy when its gate, source and drain are on B. Nothing is taken from the expected placement, so a segment that lands in the wrong place or on the wrong net moves the figure.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``centroid_offset_um``
     - distance between the gate-area centroids of A and B
   * - ``missing_dummies``
     - dummies that the parameter set places at the row ends and that are absent, the larger of the count from the GDS and the count of shorted devices in the extracted netlist

The check fails with no figure on a missing or unreadable GDS or case file, a GDS without the cell, its labels or its A and B devices, a cell absent from the netlist and an unreadable device line.

The centroid figure was compared once with a hand calculation from drawn coordinates on ``ccpair_nvt_8um2``. The segment gate is 0.8 by 2.5 um with its centre at (0, -0.155) in the segment cell, and the segments sit at x = 0, 2.18, 4.36, 6.54, 8.72 and 10.90 um in rows at y = 0 and 7.87 um. With rows D A B B A D and D B A A B D, both A and B have their centroid at (5.45, 3.78) um, and the check printed 0.000000 for this cell in the geometry bench of ``signoff run signoff/primitives.toml``. The tests in ``tests/unit/test_geometry.tcl`` move one of the eight A segments of ``ccpair_nlvt_quad`` by 0.040 and 0.050 um and expect d/8, which is 0.005000 and 0.006250 um.

Pair bench
----------

``scripts/pair_bench.tcl`` simulates every extracted pair at one corner in one ngspice deck (gear integration, one thread, the seed of the sign-off header). Each of GA, GB, DA and DB gets its own instance with an AC source, the gates are biased fully on, the drains sit at half the supply, and the capacitance is the imaginary part of the current at 1 MHz. ``cap_mismatch_pct`` is the larger of the gate and drain differences between A and B, as a percentage of their mean.

The AC figure was compared with a second simulation, a 10 mV gate step whose integrated current gives the charge. On ``ccpair_nlvt_small`` at tt the gate of A measured 7.012 fF by AC and 7.014 fF by charge (``make test``, case pair/ac_capacitance_matches_gate_charge, which holds them within 2%). A hand estimate of the same node, Cox W L of the two segments (8.32 fF/um2 times 0.42 um2, or 3.5 fF) plus 4.3 fF of extracted wiring on GA, gives 7.8 fF, or 11% above the simulated figure.

Results
-------

Figures of ``signoff run signoff/primitives.toml`` on the design machine (the run timed in ``doc/ci_time.rst``):

.. list-table::
   :header-rows: 1

   * - row
     - worst figure
     - limit
   * - centroid
     - 0 um on all eight cells
     - 0.005 um
   * - dummies
     - 0 on all eight cells
     - 0
   * - pair_cap_mismatch
     - 0.21 % (ff_hot_high)
     - 5 %

An earlier layout stopped the source spine at the source tracks, so it passed the devices of the bottom row only. In the two smallest cells it then lay beside an A drain and beside no B drain, and the drain mismatch reached 2.47 % (``ccpair_nlvt_small``, ff_hot_high). The spine now runs the full height of the array.

Crossings
---------

The pair bench was also run once outside CI at the crossings that the ranges allow, with ``make crossings``. The two extra corners are defined in ``tests/crossings/primitives.toml``. Slow and cold at 1.08 V is the locked corner ss_cold_low.

.. list-table::
   :header-rows: 1

   * - crossing
     - worst ``cap_mismatch_pct``
   * - ff, 85 C, 1.08 V, low R and C (ff_hot_high at 1.08 V)
     - 0.210 %
   * - ss, -20 C, 1.08 V, low R and C
     - 0.207 %
   * - ff, 85 C, 1.08 V, high R and C
     - 0.210 %

Every cell held the row at each crossing.
