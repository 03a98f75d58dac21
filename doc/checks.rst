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

    $PYTHON_EXE tests/geometry/damage.py build/gds/mirror_nlvt_steer2.gds build/tests/steer2/mirror_nlvt_steer2.gds mirror_nlvt_steer2 delete 0 3
    $PYTHON_EXE checks/geometry.py --cases tests/cases --gds build/tests/steer2 --netlist build/spice/mirror_nlvt_steer2.spice mirror_nlvt_steer2

The mirror tests move one of the four branch 1 mirror devices of ``mirror_nlvt_steer1`` by 0.020 and 0.021 um and expect 0.005000 and 0.005250 um.

Pair bench
----------

``scripts/pair_bench.tcl`` simulates every extracted pair at one corner in one ngspice deck (gear integration, one thread, the seed of the sign-off header). Each of GA, GB, DA and DB gets its own instance with an AC source, the gates are biased fully on, the drains sit at half the supply, and the capacitance is the imaginary part of the current at 1 MHz. ``cap_mismatch_pct`` is the larger of the gate and drain differences between A and B, as a percentage of their mean.

The AC figure was compared with a second simulation, a 10 mV gate step whose integrated current gives the charge. On ``ccpair_nlvt_small`` at tt the gate of A measured 7.012 fF by AC and 7.014 fF by charge (``make test``, case pair/ac_capacitance_matches_gate_charge, which holds them within 2%). A hand estimate of the same node, Cox W L of the two segments (8.32 fF/um2 times 0.42 um2, or 3.5 fF) plus 4.3 fF of extracted wiring on GA, gives 7.8 fF, or 11% above the simulated figure.

Mirror bench
------------

``scripts/mirror_bench.tcl`` simulates every extracted mirror at one corner, one ngspice run for each cell (one thread, DC operating points, ``reltol=1e-5``). The reference takes ``reference`` times the case's ``current`` from an ideal source on G, and every output and the dump port are held at the middle of the case's output range (``output_low`` to ``output_high``, counted up from VSS or down from VDD as ``output_from`` says). The cascode gates of a steered mirror and its reference cascode sit on the far rail (VSS for PMOS, VDD for NMOS), as the transmitter drives them. In a plain mirror every cascode gate follows the diode at ``cascode_shift`` towards the far rail, from an ideal controlled source of the bench.

``ratio_error_pct`` is the size of the error of a branch's current against its weight times the unit current, once with the branch steered to its output and, in a steered mirror, once steered to the dump. The off side of a steered branch must carry less than 0.1% of the unit current, and a cell that fails this is refused. ``compliance_v`` is the output voltage at which a branch's current first leaves a band of 1% about its held value, with the output swept in 5 mV steps from the held level towards the mirror's rail. For an NMOS mirror it is the lowest output voltage of the compliance range, for a PMOS mirror the highest. A run whose diode node G lies outside the rails is a false operating point and is refused, because an ideal current into a diode that starts off can pull the node megavolts past the rail. The first guess of G is therefore placed near the far rail, where the reference device is on.

The PMOS cells carry a net ``untied_substrate`` that only capacitors touch, so every node gets 1 TOhm to ground (``rshunt``), about 1 pA against currents of microamperes. The mirrors are extracted with capacitance only. On the cases as first committed (commit d57bd91), ``signoff sim signoff/primitives.toml mirror --corner tt`` with the wiring extracted as ``parasitics = "rc"`` moved no figure by more than 0.025 percentage points against the same command with ``--schematic``, while it took 6.5 minutes against 7 seconds.

Headroom study
--------------

``make headroom`` runs ``scripts/headroom.tcl`` on the extracted ``mirror_plvt_tx`` at 12 uA per unit, with the reference fed by an nfet_01v8_lvt sink (W 4 um, L 1 um, copying an ideal 12 uA), every on cascode gate at VSS, the dump held at 0.3 V, and both outputs swept together from 0.1 to 0.5 V in 10 mV steps, at the five corners of the lane (ss_cold_low, ff_hot_high, tt, ss_hot_low, ff_cold_high) and at the crossing ff, 85 C, 1.08 V. It prints the smallest saturation margin (|Vds| less |Vdsat|) of every device over the sweep and each branch's largest current change against its value at 0.1 V. It passes when every mirror, reference and sink device keeps 50 mV and every branch stays within 1%. An output cascode below 50 mV is printed as in triode and is not a failure.

.. list-table::
   :header-rows: 1

   * - corner
     - smallest margin of a mirror or sink device
     - reference cascode
     - branch change over 0.1 to 0.5 V
   * - ss_cold_low
     - 131.4 mV
     - held
     - 0.357 %
   * - tt
     - 311.7 mV
     - -53.2 mV
     - 0.252 %
   * - ss_hot_low
     - 218.3 mV
     - 11.1 mV
     - 0.443 %
   * - ff_cold_high
     - 381.6 mV
     - -149.5 mV
     - 0.196 %
   * - ff_hot_high
     - 209.1 mV
     - -483.4 mV
     - 0.634 %
   * - ff, 85 C, 1.08 V
     - 184.4 mV
     - -295.3 mV
     - 1.157 %

The figures are those of ``make headroom`` on ``mirror_plvt_tx`` at commit 4da971b. The reference cascode fails everywhere but ss_cold_low, for the reason given as M1 in ``doc/design_review.rst``, and the branches exceed 1% only at the low-supply crossing, where the output cascode reaches triode before the top of the 0.1 to 0.5 V range. The case stays a listed miss (``headroom/extracted_tx_at_both_corners``).

The margin figure was compared with the node voltages of the same run. At ss, -20 C the reference mirror's source and drain sat at 1.07959 and 0.780371 V with a Vdsat of 124.60 mV, which gives 174.62 mV by hand against 174.38 mV printed, the difference being the drop across the model's own source and drain resistance (a run of ``make headroom`` on the case of commit d57bd91, which had two W 10 um segments and a W 8 um, L 0.5 um cascode per unit). The test ``headroom/margin_agrees_with_node_voltages`` holds them within 1 mV.

Results
-------

Figures of ``signoff run signoff/primitives.toml`` inside ``.ci/run`` on a clean clone of commit 4da971b. The run at commit 1e9d0e7, timed in ``doc/ci_time.rst``, gave the same figures:

.. list-table::
   :header-rows: 1

   * - row
     - worst figure
     - limit
   * - centroid
     - 0 um on all sixteen cells
     - 0.005 um
   * - dummies
     - 0 on all sixteen cells
     - 0
   * - pair_cap_mismatch
     - 0.21 % (ff_hot_high)
     - 5 %
   * - mirror_ratio
     - 0.851 % at tt, 0.331 % at ss_cold_low, 7.669 % at ff_hot_high (not met)
     - 1 %

The worst ratio error and the compliance edge of each mirror case, from the same run, were as follows. Every compliance edge lies outside the case's stated output range at every corner.

.. list-table::
   :header-rows: 1

   * - case
     - tt
     - ss_cold_low
     - ff_hot_high
     - compliance edge, tt (V)
   * - ``mirror_plvt_tx``
     - 0.610 %
     - 0.020 %
     - 6.719 %
     - 0.656
   * - ``mirror_plvt_steer3``
     - 0.851 %
     - 0.031 %
     - 7.669 %
     - 0.647
   * - ``mirror_plvt_bias``
     - 0.329 %
     - 0.246 %
     - 1.865 %
     - 0.759
   * - ``mirror_plvt_plain2``
     - 0.369 %
     - 0.331 %
     - 2.316 %
     - 0.729
   * - ``mirror_nlvt_bias``
     - 0.035 %
     - 0.018 %
     - 0.057 %
     - 0.286
   * - ``mirror_nlvt_steer1``
     - 0.743 %
     - 0.096 %
     - 4.322 %
     - 0.533
   * - ``mirror_nlvt_plain3``
     - 0.050 %
     - 0.032 %
     - 0.075 %
     - 0.258
   * - ``mirror_nlvt_steer2``
     - 0.728 %
     - 0.121 %
     - 5.675 %
     - 0.551

Every branch of a case shows the same error to within 0.03 percentage points, so the error comes from the reference's stack and not from the layout. The steered cases and the plain PMOS cases miss at ff_hot_high for the reasons given as M1 and M2 in ``doc/design_review.rst``, and the row stays open.

The planted fault ``removed_mirror_unit`` turns one unit of the two-unit branch of ``mirror_plvt_tx`` into dummies. signoff cannot judge it while the row misses without it, so the test ``faults/removed_mirror_unit_fails_the_ratio_at_tt`` stands in. It applies the patch to a copy and runs the mirror bench on the copy's schematic at tt, where branch O2 reads 49.70 % against 0.61 % clean, the hand figure for one unit of two being 50 %.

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

The mirror bench was run the same way, with the commands of ``make crossings`` at commit 4da971b. Resistance and capacitance do not enter its DC figures, so the slow, cold crossing at low R and C gave the figures of ss_cold_low (worst 0.331 %, all cases within the row). At ff, 85 C and 1.08 V (ff_hot_high at 1.08 V, and ff_hot_low_cmax) the row was missed as at ff_hot_high, with 4.806 % on ``mirror_plvt_steer3``, 3.916 % on ``mirror_plvt_tx``, 1.03 and 1.21 % on the steered NMOS cases and 1.865 and 2.316 % on the plain PMOS cases, for the reasons of M1 and M2. The NMOS plain cases held the row (0.075 % or less).
