Checks and benches of the primitives
====================================

Geometry check
--------------

``checks/geometry.py`` reads the GDS of a pair or a mirror and its parameter set. It extracts connectivity with KLayout from diffusion up to met3 and the port labels, and takes every poly over diffusion as a gate. A device of a pair belongs to A or B by the net of its gate (GA or GB) and is a dummy when its gate, source and drain are on B. Nothing is taken from the expected placement, so a segment that lands in the wrong place or on the wrong net moves the figure.

In a mirror the devices are sorted by their nets alone. A mirror device has its gate on G, and its group is found through the unlabelled net on its drain, which leads to a cascode whose other terminal is on G (the reference R) or on the output of branch k (Ok). Output cascodes are taken directly from their terminals. Dump cascodes and the tied places of a steered reference belong to no group and are not measured. A device that reaches two groups is left out of both.

.. list-table::
   :header-rows: 1

   * - device
     - found in the GDS by
   * - mirror device of R
     - gate on G, and an unlabelled source or drain net shared with a device whose other terminal is on G
   * - mirror device of branch k
     - gate on G, and an unlabelled source or drain net shared with a device whose other terminal is on Ok
   * - output cascode of R
     - gate on VC and source or drain on G
   * - output cascode of branch k
     - gate not on G, source or drain on Ok
   * - dummy
     - gate, source and drain on B

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``centroid_offset_um`` of a pair
     - distance between the gate-area centroids of A and B
   * - ``centroid_offset_um`` of a mirror
     - largest distance between the gate-area centroid of a branch and that of the reference, taken over every branch, once for the mirror devices and once for the output cascodes
   * - ``branch k:`` line of a mirror
     - the two distances of one branch, printed without an equals sign so that the sign-off does not judge them
   * - ``missing_dummies``
     - dummies that the parameter set places at the row ends and that are absent, the larger of the count from the GDS and the count of devices wholly on B in the extracted netlist

A dummy segment of a pair is one device. In a mirror it is two devices (mirror device and cascode), or three when the mirror is steered, and the row-end count of the GDS takes that many devices per dummy segment from each end of a row. A steered reference ties the third place of each of its segments to B. That device lies directly right of a reference cascode, so it is never counted as a dummy at a row end, and the tied places are subtracted from the netlist count. The pieces of B that rc extraction writes (``B__*``) count as B.

The check fails with no figure on a missing or unreadable GDS or case file, a GDS without the cell, its labels or a device of every group (A and B, or the mirror and output cascode of R and of each branch), a net that carries two port labels, a cell absent from the netlist and an unreadable device line. A mirror must carry every port of ``toroid::mirror_ports``, and its case file must give ``cascode_w``, ``cascode_l``, ``bits``, ``reference`` and ``steered`` besides the keys of a pair.

The centroid figure was compared once with a hand calculation from drawn coordinates on ``ccpair_nvt_8um2``. The segment gate is 0.8 by 2.5 um with its centre at (0, -0.155) in the segment cell, and the segments sit at x = 0, 2.18, 4.36, 6.54, 8.72 and 10.90 um in rows at y = 0 and 7.87 um. With rows D A B B A D and D B A A B D, both A and B have their centroid at (5.45, 3.78) um, and the check printed 0.000000 for this cell in the geometry bench of ``signoff run signoff/primitives.toml``. The tests in ``tests/unit/test_geometry.tcl`` move one of the eight A segments of ``ccpair_nlvt_quad`` by 0.040 and 0.050 um and expect d/8, which is 0.005000 and 0.006250 um.

The mirror figure was compared once by hand on ``mirror_nlvt_steer2``, whose rows are D 2 R 1 2 D and D 2 1 R 2 D. Every gate is 0.35 by 0.6 um with its centre at (0, -0.155) in its cell. The mirror devices sit at x = 0.465 + 4.29 c um (column c from 0 to 5) with their output cascodes 1.43 um and their dump cascodes 2.86 um to the right, in rows at y = 0.585 and 11.655 um, so the gate centres lie at y = 0.430 and 11.500 um. The reference mirror devices at (9.045, 0.430) and (13.335, 11.500), those of branch 1 at (13.335, 0.430) and (9.045, 11.500), and the four of branch 2 at x = 4.755 and 17.625 in both rows all have their centroid at (11.190, 5.965) um. The output cascodes of every group have theirs at (12.620, 5.965) um, and the check printed 0.000000 for the built cell. The branch 2 mirror device at (4.755, 0.430) was then deleted with ``tests/geometry/damage.py``, which moves the branch 2 centroid to (13.335, 7.810) um. The hand figure is the square root of 2.145 squared plus 1.845 squared, or 2.829320 um, and the check printed 2.829320 um for branch 2 and as ``centroid_offset_um``. The commands were::

    $PYTHON_EXE tests/geometry/damage.py build/gds/mirror_nlvt_steer2.gds /tmp/geomrun/steer2/mirror_nlvt_steer2.gds mirror_nlvt_steer2 delete 0 3
    $PYTHON_EXE checks/geometry.py --cases tests/cases --gds /tmp/geomrun/steer2 --netlist build/spice/mirror_nlvt_steer2.spice mirror_nlvt_steer2

The mirror tests move one of the four branch 1 mirror devices of ``mirror_nlvt_steer1`` by 0.020 and 0.021 um and expect 0.005000 and 0.005250 um.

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
