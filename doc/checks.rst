Checks and benches of the primitives
====================================

Geometry check
--------------

``checks/geometry.py`` reads the GDS of a cell and its parameter set. It measures the centroids and end dummies of pairs and mirrors, counts the guard rings that are not closed in every cell that has a ring, and measures the ground straps of shielded wires. For a pair or a mirror it extracts connectivity with KLayout from diffusion up to met3 and the port labels, and takes every poly over diffusion as a gate. A device of a pair belongs to A or B by the net of its gate (GA or GB) and is a dummy when its gate, source and drain are on B. Nothing is taken from the expected placement, so a segment that lands in the wrong place or on the wrong net moves the figure.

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

Guard rings
~~~~~~~~~~~

Rings are judged on two drawn layers, tap (65/44) and n-well (64/20), each merged on its own over the whole hierarchy. A merged polygon is a closed ring when its holes together contain every gate of the cell, a gate being poly over diffusion as above. A ring cell drawn around an empty region has no gate, so a 2 by 2 nm box at the centre of the cell's bounding box is used instead. The tap rows of a mirror may be joined to its ring, which splits the inside into several holes of one polygon, and such a polygon still counts as one closed ring when every gate lies in one of its holes. The solid n-well of a PMOS pair has no hole and is not a ring, also when the pair sits in a tub.

A tub is a closed n-type enclosure, with the n-well ring as its walls and the deep n-well (64/18) as its floor. In a cell with ``tub 1`` an n-well loop therefore counts as closed only when the deep n-well also fills every hole of the loop and reaches under the loop all around. The hole grown by one database unit must lie inside the deep n-well, so a deep n-well whose edge stops at the loop's inner edge leaves the tub open.

The number of rings of each layer is taken from the parameter set:

.. list-table::
   :header-rows: 1

   * - cell
     - tap rings
     - n-well rings
   * - pair or mirror (body ring)
     - 1
     - 0
   * - ring of type p
     - 1
     - 0
   * - ring of type n (n+ taps in an n-well annulus)
     - 1
     - 1
   * - in addition, with ``tub 1`` (n+ taps in the n-well ring on the deep n-well's edge)
     - 1
     - 1
   * - in addition, with ``substrate 1`` (p+ taps around the tub)
     - 1
     - 0
   * - in addition, with an inner pair or mirror (its body ring)
     - 1
     - 0

A case without the ``substrate`` key has no substrate ring, and ``substrate 1`` without ``tub 1`` fails the cell. The inner case is read from the folder of the ring's own case. ``open_rings`` is the sum over both layers of the rings expected less the rings found closed. More closed rings on a layer than the parameter set draws fail the cell, because the count could then hide an open ring behind an extra one.

Wire shields
~~~~~~~~~~~~

The shields are placed from the parameter set. Each is a band on the wire's layer from x = 0 to ``length``, between ``width``/2 + ``spacing`` and ``width``/2 + ``spacing`` + ``shield_width`` from the wire's centre line, on either side. The metal of that layer inside a band is the shield, and a shield that is broken in two counts as two shields. The straps are found in the GDS. The bands are cut out of the wire's layer, and KLayout extracts the connectivity of li1 to met5 with their vias and the port labels, with the kit's metal resistors (purpose 13) taken out of their layers. A strap is a piece of the G net on the wire's layer that touches a shield, or a via of the G net that lands on one, and it is placed at the middle of its contact with the shield. Because the shields are cut out, a stub whose only way to G runs along a shield through another strap is not a strap. Diffusion, tap and the substrate carry no connection in this extraction, so a shield that reaches G only through a substrate tap has no strap.

A shield must also stay off the substrate (design review R8), because a substrate jump would otherwise reach the wire through it. A second extraction keeps the shields in their layer and adds licon under li1. A shield whose net has a licon on tap (65/44) or diffusion (65/20) is tied to the substrate, and because both shields are on G, a tap on G ties both. The pieces of a band must also cover the wire's whole length. Any length of the band without metal leaves the wire bare there, even when every piece is strapped, and the check names that length in a line of its own.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``open_rings``
     - rings that the parameter set draws and that are not closed around every gate (or the centre of an empty ring cell)
   * - ``shield_gap_um``
     - longest run of any shield, measured between the centres of two neighbouring straps and from each end of the shield to the centre of the nearest strap. A shield with no strap counts its whole length.
   * - ``floating_shields``
     - shields with no strap to G or tied to tap or diffusion, each counted once, plus every band that its pieces do not cover over the wire's whole length
   * - ``shield above the wire`` and ``below`` lines
     - extent, strap count and longest run of each shield, and whether it is tied to tap or diffusion, or the length of the band left bare, printed without an equals sign

A pair or mirror prints ``open_rings`` after its other figures, a ring cell prints ``open_rings`` alone, and a shielded wire prints the other two. The check fails with no figure on a ring or shield cell when its GDS is missing or unreadable, its case file is missing or has a key missing or garbled, the inner case of a ring cannot be read or is not a pair or a mirror, or a ring should enclose devices and the GDS has no gate. A shielded wire also fails when a band holds no metal or when W, WB and G (and A with an aggressor) are not each on a net of their own. A case with ``end_resistor 0`` has no WB, and a value other than 0 or 1 fails the cell. A case of a generator the check does not know fails, as does a shielded-wire case with ``shields 0``, which has nothing to judge. ``shield_m3_open`` is such a case and is not run by the geometry bench.

The strap centres of ``toroid::strap_centres`` give the hand figures. On ``shield_m3_lane`` they lie at 0.5 + 49.9 k um, so the longest run is 49.900 um, and on ``shield_m4_long`` the 299 um between the end straps is split into six intervals on the 5 nm grid, of which the longest is 49.835 um. The test ``geometry/clean_rings_are_closed_and_shields_strapped`` holds the printed gap of every shielded case within 0.5 nm of that figure and expects no open ring in the 24 cells with rings.

The tests damage copies of the built cells with ``tests/geometry/damage.py``. A slice of 0.27 um, the least spacing of tap (difftap.3), cut through the bottom of one ring gives one open ring in the body ring of ``ccpair_nlvt_quad`` and of ``mirror_nlvt_steer1``, the p ring of ``ring_p_small``, the p ring and the inner pair's body ring of ``ring_tub_nlvt``, the n-well annulus of ``ring_n_plvt``, the tub's n-well ring of ``ring_p_tub`` and the substrate ring of ``ring_tub_nvt``, and two cuts in ``ring_tub_nvt`` give two. A slice that leaves 5 nm of tap keeps the ring closed. Deleting the deep n-well of ``ring_tub_nvt`` or ``ring_p_tub`` gives one open ring. In the built cells the deep n-well reaches 1.13 um (``tub_inside``) under the n-well ring. Trimming that much off one side of it gives one open ring, as does trimming 5 nm more, which bares a strip of the hole, while trimming 5 nm less keeps the tub closed. For the shields, ``tests/cases/geometry/shield_m3_gap50.case`` (length 101 um, strap pitch 50 um) puts the straps at 0.5, 50.5 and 100.5 um and prints 50.000, and moving its middle strap by 5 nm prints 50.005. Removing a middle strap of ``shield_m3_lane`` prints 99.800. Cutting the stubs of one shield prints one floating shield. A p+ tap or a diffusion under the start bar of ``shield_m3_lane``, with a contact stack from licon to the bar, prints two floating shields, and the same stack without its licon prints none. Cutting the upper rail from both bars and tying it to the start bar through a strip of substrate tap also prints two. Removing 48 um of the upper shield between its second and third straps, or cutting it by 5 nm, prints one floating shield and leaves the gap at 49.900 um, and cuts in both shields print two. ``tests/cases/geometry/shield_m2_bare.case`` is ``shield_m2_short`` with ``end_resistor 0`` and prints 9.500 with no floating shield.

Sense amplifiers
~~~~~~~~~~~~~~~~

The three amplifiers that ``layout/toroid_sa.tcl`` draws are checked with ``--parts FOLDER`` in place of ``--cases``, for example ``checks/geometry.py --parts build/gds --gds build/gds --netlist build/spice/toroid_sa.spice toroid_sa``. The parts file ``FOLDER/CELL.parts`` holds one part per line, its name followed by the keys and values of its case. The ``cell`` key names the part's subcell in the amplifier's GDS. Without cell names the check takes every subckt of the netlist that has a parts file in the folder.

Every part is measured on its own subcell with its own port labels, in the same way as a primitive. A pair with ``sources split`` carries SA and SB in place of S. The amplifier's netlist has no sheet per part, so the end dummies of a part are counted in the GDS alone.

In a resistor pair the body of each bar is the poly under the kit's poly resistor marker (66/13). The body is taken out of poly for the extraction, so the two heads of a bar come out as nets of their own. A bar belongs to A when its heads reach a net labelled HA or LA, and to B when they reach HB or LB. The plan's order is not used. A bar whose heads reach only B is a dummy. The centroid of each group is taken over the body areas.

The tub of the amplifier must hold three closed tap rings (the p ring on VSSA, the tub's n+ ring and the substrate ring) and one closed n-well ring with the deep n-well under it, judged as for a ring cell with ``tub 1`` and ``substrate 1``. The rings must enclose every gate and every resistor body of the amplifier. The body rings of the parts enclose only their own devices and are not counted.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``part NAME (CELL):`` line
     - centroids of A and B in the coordinates of the part's subcell, their distance and the missing end dummies, printed without an equals sign
   * - ``centroid_offset_um``
     - largest distance between the A and B centroids over the parts
   * - ``missing_dummies``
     - sum of the missing end dummies over the parts
   * - ``open_rings``
     - rings of the tub that are not closed around every device
   * - ``sa_outside_dnw``
     - gates and resistor bodies that do not lie wholly over deep n-well (64/18)

The check fails with no figure on a missing or unreadable parts file, a line that is not a part name followed by keys and values, a key given twice, a missing or garbled value, a part that is not a pair (``ccpair`` or ``respair``), a part whose subcell the amplifier does not hold, and a part whose labels are missing. Exactly one of ``--cases`` and ``--parts`` must be given.

The resistor figure was compared with a hand calculation on the load of ``toroid_sa``. The bars stand at a pitch of the bar width plus the gap, 0.69 + 1.40 = 2.09 um, with the plan D A B B A D and every body centred on y = 0, so A (columns 1 and 4) and B (columns 2 and 3) both have their centroid at (5.225, 0) um, and the check printed 5.225000, 0.000000 for both. One A bar moved right by 0.050 um moves the A centroid by half of it, and the check printed 0.025000 um.

The make test cases of ``tests/unit/test_geometry.tcl`` hold the three clean amplifiers to zero open rings, zero missing dummies and zero ``sa_outside_dnw``, cut the tub's p ring, its n+ ring, its n-well ring and the substrate ring of ``toroid_sa`` one at a time and expect each to count as one open ring, swap one A and one B segment of a pair part and expect the offset worked out from the plan, and expect the check to fail on a missing or garbled parts file.

Pair bench
----------

``benches/pair.tcl`` simulates every extracted pair at one corner in one ngspice deck (gear integration, one thread, the seed of the sign-off header). Each of GA, GB, DA and DB gets its own instance with an AC source, the gates are biased fully on, the drains sit at half the supply, and the capacitance is the imaginary part of the current at 1 MHz. ``cap_mismatch_pct`` is the larger of the gate and drain differences between A and B, as a percentage of their mean.

The AC figure was compared with a second simulation, a 10 mV gate step whose integrated current gives the charge. On ``ccpair_nlvt_small`` at tt the gate of A measured 7.012 fF by AC and 7.014 fF by charge (``make test``, case pair/ac_capacitance_matches_gate_charge, which holds them within 2%). A hand estimate of the same node, Cox W L of the two segments (8.32 fF/um2 times 0.42 um2, or 3.5 fF) plus 4.3 fF of extracted wiring on GA, gives 7.8 fF, or 11% above the simulated figure.

Mirror bench
------------

``benches/mirror.tcl`` simulates every extracted mirror at one corner, one ngspice run for each cell (one thread, DC operating points, ``reltol=1e-5``). Every output and the dump port are held at the middle of the case's output range (``output_low`` to ``output_high``, counted up from VSS or down from VDD as ``output_from`` says). A diode-connected reference takes ``reference`` times the case's ``current`` from an ideal source on G. A regulated reference (``regulated 1``, the four PMOS cases) has that current drawn out of RD by an ideal source, and the bias cell's own amplifier, the schematic netlist of ``toroid_bias_amp``, holds RD at the outputs' level and drives G, with its tail mirrored from an nfet_01v8_lvt diode of W 8 um, L 1 um at 12 uA as in the bias cell. The bench holds a regulated reference of a PMOS mirror only, because the amplifier's native pair cannot sense a drain near VDD, and it refuses an NMOS case with ``regulated 1``.

The cascode gates of a steered mirror with a regulated reference, and its reference cascode, sit on the far rail (VSS for PMOS, VDD for NMOS), as the transmitter drives them. A diode-connected reference can copy only a cascode whose gate follows it (design review M1), so the steered NMOS cases switch their cascode gates between VSS and the bias VC, which follows the diode at ``cascode_shift`` towards the far rail from an ideal controlled source of the bench. In a plain mirror every cascode gate sits on that bias.

``ratio_error_pct`` is the size of the error of a branch's current against its weight times the unit current, once with the branch steered to its output and, in a steered mirror, once steered to the dump. The off side of a steered branch must carry less than 0.1% of the unit current, and a cell that fails this is refused. ``compliance_v`` is the output voltage at which a branch's current first leaves a band of 1% about its held value, with the output swept in 5 mV steps from the held level towards the mirror's rail. For an NMOS mirror it is the lowest output voltage of the compliance range, for a PMOS mirror the highest. A run whose diode node G lies outside the rails is a false operating point and is refused, because an ideal current into a diode that starts off can pull the node megavolts past the rail. The first guess of G is therefore placed near the far rail, where the reference device is on.

The PMOS cells carry a net ``untied_substrate`` that only capacitors touch, so every node gets 1 TOhm to ground (``rshunt``), about 1 pA against currents of microamperes. The mirrors are extracted with capacitance only. On the cases as first committed (commit d57bd91), ``signoff sim signoff/primitives.toml mirror --corner tt`` with the wiring extracted as ``parasitics = "rc"`` moved no figure by more than 0.025 percentage points against the same command with ``--schematic``, while it took 6.5 minutes against 7 seconds.

Wire bench
----------

``benches/wire.tcl`` measures every extracted shielded wire at one corner, one ngspice run for each cell (one thread, gear integration). The capacitance comes from an AC run at 1 MHz in which W and WB are driven together from one source and A, G and the substrate sit at ground. WB is driven with W because it is the same wire, behind the kit's 0.5 um metal resistor. ``wire_cap_ff`` is the imaginary part of the source current over 2 pi f. The extracted capacitors do not change with the corner, so this figure is the same at every corner.

In a cell with an aggressor, W and WB are held at 0 V by a source while A rises from 0 V to the corner's supply in 100 ps, in a transient run of 1 ns with a largest step of 2 ps. ``coupled_fc`` is the charge through the holding source over the run. A cell whose case names a twin (``twin shield_m3_open`` in ``shield_m3_agg``) also prints ``coupling_ratio``, its coupled charge over that of the twin, which is driven by the same step in the same run. The twin's subcircuit is taken from the bench's netlist when it holds one, and otherwise from ``TWIN.spice`` in the netlist's folder. A charge under 1 aC is taken as zero. The cell fails with no figure when the twin's netlist is missing or the twin couples no charge, and every cell fails with no figure on a missing or unreadable value in the ngspice output, a negative charge or a failed run.

Magic's resistance extraction (``parasitics = "rc"``) ends with signal 11 on the shield cells. It fails on the kit's metal resistor at the wire's far end, and on a wire with two port labels on one net, so no extracted netlist holds the wire's resistance (design review P1). ``wire_res_ohm`` is a stand-in of the project's own. ``checks/wire_res.py`` takes the metal of the wire's layer under the W label from the GDS and counts its squares between the W and WB label points with ``klayout.pex`` (``RNetExtractor``, square counting). The bench multiplies the count by the sheet resistance of the layer (``rm3`` for met3) from the rescap file that the corner's model header includes, and prints a note with the squares, the sheet resistance and its file. The kit's temperature coefficient and the corner's width bias are not applied.

Hand calculation
~~~~~~~~~~~~~~~~

The figures of ``shield_m3_lane`` at tt, from the ``signoff run signoff/primitives.toml`` inside ``.ci/run`` on a clean clone of commit 9c77b43, were compared with a hand calculation.

.. list-table::
   :header-rows: 1

   * - figure
     - hand
     - bench at tt
   * - ``wire_res_ohm``
     - 23.52 ohm
     - 23.5353 ohm
   * - ``wire_cap_ff``
     - 49.0 fF
     - 50.3467 fF

The hand resistance is 500 squares of wire and 0.5 of end resistor at the typical sheet resistance of met3, 0.047 ohm per square (``res_typical__cap_typical.spice``). The bench counts from label point to label point, from x = 0.25 um to the middle of the 1 um end pad at x = 501 um, which is 500.75 squares.

The hand capacitance uses the nominal met3 values of the extract section of ``sky130A.tech``: 12.37 aF/um2 of area, 40.99 aF/um of fringe, and a side coupling of 74.0 aF/um divided by (s + 0.40 um) for edges s apart.

* Area: 500 by 1 um at 12.37 aF/um2 gives 6.19 fF.
* Side coupling to the two shields at s = 2 um: 2 times 500 um at 74.0/2.40 aF/um gives 30.83 fF.
* Fringe to the substrate: Magic spreads the fringe of an edge over the distance d from it as (2/pi) atan(k d), where k is 0.02 per um for each aF/um2 of the layer's area capacitance (0.247 per um on met3), and a shield takes away the part beyond it. At d = 2 um, 0.293 of the fringe reaches the substrate, and 2 times 500 um at 40.99 aF/um times 0.293 gives 11.99 fF.

The sum is 49.0 fF, 2.7% under the bench. The rest, about 1.3 fF within the extracted W to G capacitor, is the wire's fringe onto the met2 ground rails and the ground bars, which the hand calculation leaves out.

The settling budget of the lane allows at most 100 fF on the wire. ``shield_m3_lane`` carries 50.35 fF at every corner, about half of the budget, and the test ``wire/lane_wire_within_the_settling_budget`` holds it under 100 fF.

The coupled charge was compared with a second calculation, the W to A capacitor of the extracted netlist times the supply. On ``shield_m3_open`` that capacitor is 6.852 fF, which is also the tech file's 74.0/5.40 aF/um over 500 um for the aggressor at 5 um, and at 1.2 V it gives 8.222 fC against 8.2222 fC printed. The test ``wire/extracted_agg_and_open_match_their_capacitors`` holds the two within 2% on the extracted ``shield_m3_agg`` and its twin, and holds ``wire_cap_ff`` within 2% of the sum of the capacitors on W and WB.

Magic places no capacitor between W and A when a shield lies between them, because the shield ends the side coupling of both edges. Every shielded cell therefore couples 0 fC, and ``shield_m3_agg`` prints a ``coupling_ratio`` of 0. The figure states the extraction model and not a measured coupling over the shields.

Figures
~~~~~~~

The figures of each case come from the ``signoff run signoff/primitives.toml`` inside ``.ci/run`` on a clean clone of commit 9c77b43. ``wire_cap_ff`` was the same at all three corners.

.. list-table::
   :header-rows: 1

   * - case
     - ``wire_cap_ff``
     - ``wire_res_ohm`` at tt, ss_cold_low, ff_hot_high
     - ``coupled_fc`` at tt, ss_cold_low, ff_hot_high
   * - ``shield_m3_lane``
     - 50.3467
     - 23.5353, 26.6900, 20.3805
     -
   * - ``shield_m3_agg``
     - 50.3467
     - 23.5353, 26.6900, 20.3805
     - 0, 0, 0 (``coupling_ratio`` 0)
   * - ``shield_m3_open``
     - 45.3325
     - 23.5353, 26.6900, 20.3805
     - 8.2222, 7.4000, 9.0444
   * - ``shield_m2_short``
     - 3.0683
     - 5.1875, 5.7685, 4.6065
     -
   * - ``shield_m2_agg``
     - 17.7375
     - 30.1875, 33.5685, 26.8065
     - 0, 0, 0
   * - ``shield_m4_long``
     - 35.9291
     - 9.4235, 10.6867, 8.1603
     -
   * - ``shield_m4_agg``
     - 8.6882
     - 2.8552, 3.2380, 2.4725
     - 0, 0, 0
   * - ``shield_m3_narrow``
     - 16.3674
     - 31.4508, 35.6666, 27.2351
     -

Headroom study
--------------

``make headroom`` runs ``benches/headroom.tcl`` on the extracted ``mirror_plvt_tx`` at 12 uA per unit, every on cascode gate at VSS, the dump held at 0.3 V, and both outputs swept together from 0.1 to 0.5 V in 10 mV steps, at the five corners of the lane (ss_cold_low, ff_hot_high, tt, ss_hot_low, ff_cold_high) and at the crossing ff, 85 C, 1.08 V. The reference is regulated as in the bias cell: an nfet_01v8_lvt sink (W 4 um, L 1 um, copying an ideal 12 uA) draws the reference current out of RD, and the schematic of ``toroid_bias_amp`` holds RD at the dump's 0.3 V and drives G. It prints the smallest saturation margin (|Vds| less |Vdsat|) of every device over the sweep and each branch's largest current change against its value at 0.1 V. It passes when every mirror, reference and sink device keeps 50 mV and every branch stays within 1%. An output cascode below 50 mV is printed as in triode, and the reference's dump cascode as off, and neither is a failure.

.. list-table::
   :header-rows: 1

   * - corner
     - smallest margin of a mirror or sink device
     - reference cascode
     - branch change over 0.1 to 0.5 V
   * - ss_cold_low
     - 132.3 mV
     - 393.4 mV
     - 0.355 %
   * - tt
     - 161.1 mV
     - 254.0 mV
     - 0.254 %
   * - ss_hot_low
     - 135.3 mV
     - 211.8 mV
     - 0.438 %
   * - ff_cold_high
     - 182.5 mV
     - 278.1 mV
     - 0.201 %
   * - ff_hot_high
     - 139.7 mV
     - 95.2 mV
     - 0.681 %
   * - ff, 85 C, 1.08 V
     - 139.2 mV
     - 56.7 mV
     - 1.183 %

The figures are those of ``make headroom`` on the tree of commit 8f40592. With the reference drain held at the outputs' level the reference cascode keeps its margin at every corner, where the diode-connected reference of commit 4da971b had it in triode everywhere but ss_cold_low (M1 in ``doc/design_review.rst``). The branches exceed 1% only at the low-supply crossing, where the output cascode reaches triode before the top of the 0.1 to 0.5 V range. The case stays a listed miss (``headroom/extracted_tx_at_both_corners``). The sink's drain at 0.3 V against its diode's Vgs puts the branches near 11.3 to 11.5 uA rather than 12 uA (design review T4), which the margins and the relative change do not depend on.

The margin figure was compared with the node voltages of the same run. At ss, -20 C the reference mirror's source and drain sat at 1.07959 and 0.780371 V with a Vdsat of 124.60 mV, which gives 174.62 mV by hand against 174.38 mV printed, the difference being the drop across the model's own source and drain resistance (a run of ``make headroom`` on the case of commit d57bd91, which had two W 10 um segments and a W 8 um, L 0.5 um cascode per unit). The test ``headroom/margin_agrees_with_node_voltages`` holds them within 1 mV.

Results
-------

Figures of ``signoff run signoff/primitives.toml`` inside ``.ci/run`` on a clean clone of commit 9c77b43, over the 32 cells of the four primitives. The mirror figures were compared with those of the runs at commits 4da971b and 1e9d0e7 on the worst figure of each corner and on ``mirror_plvt_tx`` at tt, and agree.

.. list-table::
   :header-rows: 1

   * - row
     - worst figure
     - limit
   * - centroid
     - 0 um on all sixteen pairs and mirrors
     - 0.005 um
   * - dummies
     - 0 on all sixteen pairs and mirrors
     - 0
   * - rings
     - 0 on all 24 cells with rings
     - 0
   * - shield_gap
     - 49.9 um (``shield_m3_lane``, ``shield_m3_agg``); 9.5 um at least (``shield_m2_short``)
     - 50 um
   * - floating_shields
     - 0 on all seven shielded cells
     - 0
   * - pair_cap_mismatch
     - 0.209 % (ff_hot_high)
     - 5 %
   * - mirror_ratio
     - 0.238 % at tt, 0.132 % at ss_cold_low, 0.369 % at ff_hot_high (``mirror_nlvt_steer2``, commit 8f40592)
     - 1 %
   * - wire_coupling (stretch)
     - 0 at every corner (``shield_m3_agg`` against ``shield_m3_open``)
     - none

The same run passed drc (the kit's KLayout deck and Magic's full rules) and pex on all 32 cells, and lvs on 28. The run of commit 8f40592 also passed drc, lvs and pex on the two MIM capacitor cases, and its five planted faults each failed their row. The four rings around an empty region hold no device, which signoff's lvs refuses (``signoff/pending``). The native pair in its tub, ``ring_tub_nvt`` (``ccpair_nvt_quad``, W 25 um and L 0.8 um per device, in a deep n-well tub with a substrate ring), passed drc with no violation and lvs with 24 devices and 8 ports matched. The planted faults ``opened_ring`` and ``cut_strap`` failed spec:rings and spec:shield_gap as they must.

The worst ratio error and the compliance edge of each mirror case come from the ``signoff run signoff/primitives.toml`` inside ``.ci/run`` on a clean clone of commit 8f40592, where the four PMOS cases have regulated references and the steered NMOS cases switch their cascodes to VC. Every compliance edge lies outside the case's stated output range at tt.

.. list-table::
   :header-rows: 1

   * - case
     - tt
     - ss_cold_low
     - ff_hot_high
     - compliance edge, tt (V)
   * - ``mirror_plvt_tx``
     - 0.001 %
     - 0.003 %
     - 0.001 %
     - 0.656
   * - ``mirror_plvt_steer3``
     - 0.000 %
     - 0.002 %
     - 0.001 %
     - 0.647
   * - ``mirror_plvt_bias``
     - 0.000 %
     - 0.007 %
     - 0.004 %
     - 0.759
   * - ``mirror_plvt_plain2``
     - 0.003 %
     - 0.014 %
     - 0.003 %
     - 0.729
   * - ``mirror_nlvt_bias``
     - 0.035 %
     - 0.018 %
     - 0.057 %
     - 0.286
   * - ``mirror_nlvt_steer1``
     - 0.176 %
     - 0.103 %
     - 0.263 %
     - 0.272
   * - ``mirror_nlvt_plain3``
     - 0.050 %
     - 0.032 %
     - 0.075 %
     - 0.258
   * - ``mirror_nlvt_steer2``
     - 0.238 %
     - 0.132 %
     - 0.369 %
     - 0.306

Every branch of a case shows the same error to within 0.03 percentage points, so the error comes from the reference's stack and not from the layout. With a diode-connected reference the steered cases had read 4.3 to 7.7% and the plain PMOS cases 1.9 and 2.3% at ff_hot_high (commit 4da971b, M1 and M2 in ``doc/design_review.rst``). The row now holds at every corner on all eight cases. The NMOS steered cases are held only with their cascode gates on the bias that follows the diode, and no row holds an NMOS mirror whose cascodes are driven to VDD.

The planted fault ``removed_mirror_unit`` turns one unit of the two-unit branch of ``mirror_plvt_tx`` into dummies. signoff judges it on ``mirror_ratio``, and in the same run it was caught at 50.0017 % at ss_cold_low, the hand figure for one unit of two being 50 %. The test ``faults/removed_mirror_unit_fails_the_ratio_at_tt`` also applies the patch to a copy and runs the mirror bench on the copy's schematic at tt, and holds the faulty branch within 1 point of 50 % and the clean branches under 1 %.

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
