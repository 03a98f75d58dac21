Design review
=============

The lane plan was reviewed before any design work by reviewers who saw only the requirements and the plan. Their figures came from hand work and short ngspice runs of their own sizing, not from a drawn circuit. Each finding below is kept with the change it caused and the test or run that now covers it. Where that test is not built yet, the row names the open item in ``signoff/pending`` that holds it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With no tail device the pair drains sit at ground in reset while the latch NMOS sources float near VDD less a threshold. At the clock edge this charge reaches the received node through the native gates, 13 to 42 mV with three amplifiers. No isolation width alone met both 10 mV and 1.5 ns.
     - high
     - A cancelling measure (drain precharge, inverted-clock dummies or neutralising capacitors) is chosen on the cell bench. The kickback bench also prints received minus reference at the decision instant.
     - The kickback and decision benches (``benches/kickback.tcl``, ``benches/decision.tcl``) run in ``signoff run signoff/lane.toml`` at five corners, three amplifiers on the stand-in receiver at four levels. On the thesis latch they gave 27.2 to 45.9 mV of kickback and at most 1.032 ns of decision (``doc/sense_amplifier.rst``), so R1 still holds for the bare latch. The measure is the lane's preamplifier: ``toroid_sa`` gave 3.00 to 6.67 mV and at most 1.075 ns on the schematic, with every decision right (``signoff run`` on the tree of commit 25f426e). The row after extraction waits for its layout (``toroid:cell:sa``, ``lane:spec:kickback``).
   * - R2
     - Gating the mirror gates pumps about 30 fC per edge into a bias line shared with the replicas, so levels and references move with the data pattern.
     - high
     - Mirror gates stay on a static bias. Each gated branch steers its current with two antiphase cascodes, to the wire or to a dump on VSS. The replicas have their own PMOS bias diode.
     - Not built. prbs at five corners with the eight-symbol 11 to 00 runs (``lane:spec:symbol_errors*``, ``toroid:cell:tx``, ``toroid:bench:prbs``). The steered option of the mirror generator is the next primitive (``toroid:primitive:mirror``).
   * - R3
     - A single native diode against its replica gave 7 to 15 mV sigma, and half-width replicas fell into another W bin. The prbs rows run without mismatch, so none of this would show.
     - high
     - Receiver diode and replicas are arrays of one unit device in one common-centroid block, and a replica uses fewer units. The row ``threshold_margin_mismatch`` holds the margin with mismatch.
     - Not built (``lane:spec:threshold_margin_mismatch*``, ``toroid:cell:rx``, ``toroid:make:mc``). The pair generator keeps native W and L off every model bin edge, which ``tests/unit/test_plan.tcl`` checks.
   * - R4
     - The pair runs near triode while deciding, so the latch devices set most of the input offset (13 to 53 mV for a 10 mV latch shift).
     - high
     - The pair is kept in saturation by series segments at the same area, and the latch share is budgeted at 3.5 mV or less at each common mode.
     - The offset bench (``benches/offset.tcl``) runs in ``signoff run signoff/lane.toml`` with 30 samples at each threshold's common mode at all five corners (the locked rows at tt, ``offset_saK_corners`` and ``offset_band_saK_corners`` at the other four). The thesis latch gave 10.75, 12.75 and 23.39 mV of sigma at tt, so the latch share is as R4 warned. On the extracted ``toroid_sa`` the latch devices still set most of the sigma at the fast corners, where the rows miss (D12).
   * - R5
     - About 175 fF on the received node takes 5.3 to 6.8 ns to settle at ss, 85 C, which a falling-edge launch cannot give, and a rising-edge launch races the decision.
     - medium
     - The transmitter launches on a delayed copy of the rising edge, leaving about 7.5 ns to settle. The wire is held to 100 fF by its shield spacing.
     - The settling steps of the decision bench step the stand-in receiver from L4 to L1 and back 8.8 and 7.5 ns before the sampling edge: worst residual 4.12 mV at 8.8 ns and 7.95 mV at 7.5 ns (ss_hot_low, ``toroid_sa``), every decision right. prbs at ss_hot_low with the residual at the sampling instant and a launch-delay sweep is not built (``toroid:bench:prbs``).
   * - R6
     - Five corners of prbs and ripple with fault reruns come to 60 to 75 minutes on two cores.
     - medium
     - The time of each bench is measured as it is built and kept in ``doc/ci_time.rst``. Benches use explicit maximum steps, and the lane uses "c" parasitics only if that table shows the need.
     - ``doc/ci_time.rst`` holds the primitives run. The lane benches are not built.
   * - R7
     - Bypassing one isolation device lowered kickback in the uncancelled cell, so this fault may not fail the kickback row.
     - medium
     - The fault is simulated on each side once R1's measure is chosen. If it still passes it stays a listed miss, and the design is not weakened.
     - The measure is the preamplifier of ``toroid_sa``. ``tests/faults/bypassed_isolation.patch`` ties one isolation gate of its latch to VDD. In the make test case ``faults/bypassed_isolation_fails_kickback_at_tt`` the latch no longer resets, so the kickback bench stops with no figure, and the same run's log shows RX moving by at most 1.60 mV at tt against 4.62 mV clean. ``tests/faults/bypassed_isolation_p.patch`` does the same on the other side, with 4.41 mV. Both cases are listed misses in ``tests/misses`` and the fault is open in ``toroid:fault:bypassed_isolation``.
   * - R8
     - An aggressor at 100 MHz tests one phase of the symbol, and shields strapped to substrate taps would carry a substrate jump onto the wire.
     - medium
     - The aggressor runs at 71 MHz. Shields are strapped to VSS in metal, and the layout check confirms the shield net.
     - The shielded-wire generator straps both shields to ground rails in metal only, and the geometry check counts a shield whose net reaches a tap or diffusion, or that has no metal path to G, in ``floating_shields`` (row floating_shields of ``signoff/primitives.toml``; tests in ``tests/unit/test_geometry.tcl``, see P5 below). The lane's own check and the ripple bench are not built (``lane:spec:ripple_errors*``, ``lane:spec:floating_shields*``, ``toroid:bench:ripple``, ``toroid:bench:layout``).
   * - R9
     - At ss, -20 C, 1.08 V the PMOS bias needs 0.84 to 0.92 V of Vsg, which puts the cascode gate near ground and an IREF pin drawn to ground too low for a real sink.
     - medium
     - PMOS units are sized for 0.12 V of overdrive or less. IREF flows into an lvt NMOS diode near 0.5 V and is mirrored to the PMOS bias diodes.
     - The transmitter-size mirror case ``mirror_plvt_tx`` has a unit of W 20 um, L 1 um, which gives 0.103 V of overdrive (Vsg 0.755 V, Vth 0.651 V) at 12 uA, ss, -20 C, in an ngspice operating point of that one device outside the project's benches. ``make headroom`` feeds its reference from an lvt NMOS sink. The results are under T1 below.
   * - R10
     - A native L of 0.6 um sits on a model bin edge, where ngspice takes the lower bin and L4 moves by 70 to 85 mV.
     - low
     - The native unit uses L = 0.8 um. The generators refuse a native L or W on a bin edge.
     - ``tests/unit/test_plan.tcl`` (plan/bad_parameters_name_the_parameter). The levels bench at L plus and minus 0.02 um is not built (``toroid:bench:levels``).
   * - R11
     - Trapezoidal integration gave kickback 2 to 4 times off in either direction.
     - medium
     - Every sense-amplifier and lane bench sets ``.option method=gear`` and an explicit maximum step.
     - Every sense-amplifier bench uses gear and an explicit maximum step. Halving the kickback bench's step from 5 to 2.5 ps moved the thesis latch's figure at tt from 36.8349 to 36.8346 mV (test ``kickback/halved_step_moves_peak_under_1mv``).

Second review
-------------

A second reading of the plan and the specification, with nothing simulated, gave four more cases. Each was worked through the plan by reading, and each holds for the plan as written. None of the parts they concern is built yet, so nothing was simulated here either, and each rule is written into the reason of the open item that will build it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - D0 and D1 are captured on the delayed clock, about 1 to 2 ns after CLK. A user's register clocked by CLK changes D within that window, so the lane takes the new symbol at one corner and the old one at another, while a bench that changes D late passes.
     - high
     - D0 and D1 are registered on the undelayed rising edge and relaunched from a second register on the delayed edge. Setup and hold are stated against CLK, and the prbs bench changes D just after CLK.
     - Not built (``toroid:cell:tx``, ``toroid:bench:prbs``, ``toroid:view:verilog``).
   * - S2
     - Each data edge connects a cascode gate charged to VDD onto the cascode bias, always with the same sign. Alternating 00 and 11 could put several microamperes into a line with no budgeted sink, and the mirrors would leave saturation.
     - high
     - The cascode bias gets a branch sized for both bits toggling every symbol, counted in the energy budget. Idle followed by a long alternating run is simulated at ss_cold_low.
     - Not built (``toroid:cell:tx``, ``toroid:bench:prbs``).
   * - S3
     - With no tail both outputs discharge together, so the first output at half supply can come before the latch has regenerated, or be the wrong one. The delay figure and the launch delay set from it would then be too short.
     - medium
     - The decision time is taken when the outputs differ by half the supply with the correct sign, and the bench fails if that never happens. The launch delay is set from that figure.
     - The decision bench stops its timer when OUTP - OUTN reaches half the supply with the right sign and fails with no figure when that never happens or the wrong sign comes first (tests ``decision/wrong_sign_first_fails`` and ``decision/half_supply_just_past_the_limit``).
   * - S4
     - The met3 wire has side shields only. A router may run logic on met2 or met4 over it, and 8 fF of overlap with a 1.2 V edge moves the received node by about 50 mV.
     - medium
     - The LEF blocks met2 and met4 over the wire and its shields, and the datasheet states the keep-out.
     - Not built (``toroid:view:lef``, ``toroid:doc:datasheet``). The shielded-wire primitive has side shields only and draws no obstruction, so the keep-out must come from the lane's LEF.

Review of the second review's changes
-------------------------------------

The four changes above alter the architecture, so they were reviewed once more by a reviewer who saw only the requirements, the plan, the first review and the section above. Its figures come from short ngspice runs of its own sizing (sky130A combined models, gear), not from a drawn lane, and are indicative. It found no fault in S3: with a native pair of four W 2 um, L 0.8 um segments and no kickback measure, the half-supply split came at 0.73 to 1.21 ns at ss, -20 C, 1.08 V with 10 mV of overdrive.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S2a
     - A cascode bias branch of 12 uA absorbs the injected charge (about 2 uA on average for alternating 00 and 11 at ss, -20 C, 1.08 V) and still lets the line rise by 42 mV. Mirror margin falls to about 15 mV, and L4 arrives 9.5 mV low. More decoupling only delays the shift, because it is the injected current over the branch's gm.
     - medium
     - The branch is sized on the shift it allows (5 to 10 mV), which came to about 48 uA (4I) in that sizing, or about 1.35 pJ/bit for the lane. The idle-then-alternating run must keep 50 mV of margin throughout and each level within 3 mV of a run with an ideal bias.
     - Not built (``toroid:cell:tx``, ``toroid:bench:prbs``, ``lane:spec:energy*``).
   * - S4a
     - Blocking met2 and met4 leaves met1 and met5 open, and those run along the wire. A 0.14 um met1 track under 140 um of the wire adds about 8 fF, or about 53 mV on the received node.
     - medium
     - The LEF carries obstructions over the wire and its shields on every routing layer from li1 to met5, and the datasheet states the keep-out. Grounded met2 and met4 planes instead would add about 85 fF and break the 100 fF budget.
     - Not built (``toroid:view:lef``, ``toroid:doc:datasheet``). The lane's wire as drawn by the shielded-wire generator, with side shields at 2 um and no planes, carries 50.35 fF at tt (wire bench, see ``doc/checks.rst``), half of the 100 fF budget. The keep-out is needed all the same, because the coupling of a logic track over the wire does not depend on the wire's own capacitance.
   * - S1a
     - With D registered on CLK and relaunched on the delayed edge, the symbol captured at one CLK edge appears at Q after the next edge. The ports table of the plan still describes capture on the delayed edge, so a model or scorer written from it, or one that searches for its alignment, can be one symbol off unnoticed.
     - low
     - The latency is stated once, in CLK edges, in the datasheet, and the prbs scorer and the Verilog test use that fixed figure.
     - Not built (``toroid:bench:prbs``, ``toroid:view:verilog``, ``toroid:doc:datasheet``).
   * - S1b
     - A prbs bench that changes D just after CLK tests hold only, because D is then stable for almost the whole period before the capture edge.
     - low
     - A variant changes D at CLK less the stated setup time, at ss_cold_low and at ff with low supply.
     - Not built (``toroid:bench:prbs``).

Review runs after the first landing
-----------------------------------

Two studies with short ngspice runs of their own sizing changed the transmitter and the sense amplifier. The rows that bear on the mirror primitive carry the runs of this project. The sense amplifier rows (K1 to K12) are covered by the lane's amplifier ``toroid_sa`` and its benches, on the schematic. Their figures come from ``signoff run signoff/lane.toml`` on the tree of commit 25f426e unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - A cascode bias line shared by the steering cascodes takes the charge of every gate edge, and at ss, -20 C, 1.08 V it had to sit between 0 and 0.1 V. Holding it within 10 mV cost a branch of 50 to 70 uA.
     - high
     - The steering cascodes' gates are driven to VSS or VDD by logic, so there is no cascode bias line, and the mirror device is 1 um long. The review's DC sweep of one unit (W 8 um mirror, W 8 um, L 0.5 um cascode) held the current within 0.8% for a wire from 0.1 to 0.5 V.
     - ``make headroom`` at commit 4da971b on the extracted ``mirror_plvt_tx`` with an NMOS sink, wire from 0.1 to 0.5 V. At ss, -20 C, 1.08 V every mirror and sink device keeps 131.4 mV or more and both branches change by 0.357%. At ff, 85 C, 1.32 V they keep 209.1 mV or more, the output cascodes are in triode (allowed) and the branches change by 0.634%, but the reference cascode fails (M1). The other corners are in ``doc/checks.rst``. With the issue's cascode of W 8 um, L 0.5 um per unit (the case of commit d57bd91) the branches changed by 1.087% at ff, 85 C (M3).
   * - T2
     - A plain PMOS diode against a unit whose cascode gate is at VSS put the unit 9% low at ss, -20 C, because the two mirror devices saw different drain voltages.
     - low
     - The reference uses the unit's own stack, its cascode draining into the diode node.
     - The mirror generator draws the reference as a unit with its cascode draining into G. The mirror bench, in the ``signoff run`` of ``.ci/run`` at commit 4da971b, gives the branches of ``mirror_plvt_tx`` 0.020% at ss_cold_low and 0.610% at tt against their ideal ratio. At ff_hot_high see M1.
   * - K1
     - Precharging the pair drains met kickback only with a native pair of 1.2 um2, whose mismatch breaks the offset row.
     - high
     - Superseded by K6 to K12: the offset is carried by a preamplifier, and no drain precharge is drawn, so there is no precharge source to budget.
     - The kickback, decision and offset rows of ``toroid_sa`` in ``signoff run signoff/lane.toml`` on one sizing (``doc/sense_amplifier.rst``, Results): 3.00 to 6.67 mV, at most 1.075 ns, 3.14 to 3.89 mV of sigma on the schematic.
   * - K2
     - A segmented native pair of about 8 um2 on the received node breaks kickback at ff, 85 C.
     - high
     - The received node sees the preamplifier's native pair, whose drains stay at the preamplifier's outputs and never swing with the latch.
     - Kickback row of ``toroid_sa`` at five corners, worst 6.67 mV at ff_hot_high; the layout of the pair in segments comes with ``toroid:cell:sa``.
   * - K3
     - The same segmented pairs break the decision row at ss, -20 C, 1.08 V.
     - high
     - As K2. The latch's own pair is lvt, W 2 um, L 0.5 um, in one segment.
     - Decision row of ``toroid_sa``, 1.075 ns at ss_cold_low.
   * - K4
     - A precharge source carries 41 to 91 uA for three amplifiers with large peaks.
     - medium
     - No precharge. The decision bench prints the amplifiers' own supply current against the energy table.
     - ``supply_reset_ua`` 37.1 to 40.1 uA and ``supply_cycle_ua`` 50.6 to 66.7 uA for three amplifiers (decision bench, five corners); the energy row waits for prbs (``lane:spec:energy*``).
   * - K5
     - A precharge line droops and clock skew changes the kick.
     - medium
     - No precharge line. The latch sees one clock. Skew between the three amplifiers' clocks is not swept.
     - Not covered: the clock skew sweep waits for the lane's clock tree (``toroid:cell:lane``).
   * - K6
     - The thesis cell with a W 5 um, L 0.8 um native pair has 15.9 mV of offset sigma, set by its latch and isolation devices.
     - high
     - A static native preamplifier ahead of the latch divides the latch's share by its gain.
     - Offset rows: the thesis cell ``toroid_sa_isolated`` had 10.75 to 23.39 mV of sigma (CI at 273a6ff), ``toroid_sa`` 3.14 to 3.89 mV (``signoff run`` on the tree of 25f426e).
   * - K7
     - Matched input resistors and opposite-charge injection fail the decision, the offset or kickback.
     - medium
     - Both dropped.
     - No run of this project. The candidates are recorded in the plan's review.
   * - K8
     - A slow preamplifier (time constant 4.4 ns) leaves its output far from final 5 ns after a symbol change.
     - high
     - Sized for bandwidth: loads of about 33 kOhm with the latch input as load give 0.70 to 0.91 ns, and the launch delay of 1.2 ns leaves 8.8 ns.
     - Preamplifier bench (``tau_max_ns`` at five corners) and the settling steps of the decision bench, which step the received level 8.8 and 7.5 ns before the sampling edge.
   * - K9
     - The latch flips more than once on a slow staircase near its trip, so an offset found by a staircase depends on earlier cycles.
     - low
     - Every offset trial starts from a full reset. The offset bench no longer makes a second search, and the memory bench measures the trip after a full-scale decision of each sign (design review L2).
     - Offset bench, ``offset/deck_settings``; memory bench (``shift_mv``, the stretch row ``sa_memory``).
   * - K10
     - A preamplifier sized for bandwidth with a small pair missed the offset, and the references, disturbed through the reference-side gates, recovered over nanoseconds.
     - high
     - Native pair of W 25 um, L 0.8 um (20 um2). Each reference of the stand-in receiver is decoupled by about 10 pF of native MOS capacitance, and the lane's receiver takes the same.
     - Settling steps: every reference moved by at most 0.58 mV (ss_hot_low). Offset rows on the schematic. The drawn decoupling comes with ``toroid:cell:rx``.
   * - K11
     - With decoupled references the received node's own time constant leaves 5.9 mV of residual at ss, 85 C, and the latch's offset through a gain of 5.4 gives most of 6.72 mV.
     - high
     - The residual is printed beside the half step at every corner, the latch is sized for its own offset, and the preamplifier's gain is raised to 4.3 to 5.8 (preamplifier bench).
     - Settling steps: worst residual 4.12 mV at 8.8 ns against a half step of 53.2 mV (ss_hot_low), every decision right. Judged against the margin rows when the levels bench exists (``toroid:bench:levels``).
   * - K12
     - Check of K11's fix at tt and one common mode: 3.34 mV of sigma with isolation W 3 um and cross-coupled W 3 um, L 0.7 um.
     - held
     - Started from it. The cross-coupled devices went to W 6 um, L 0.35 um, because at L 0.7 um 19 of 90 amplifier runs of the offset bench failed on trials that had not decided after 4 ns, and the isolation devices to W 1.5 um, because the latch's clock edge kicks the preamplifier outputs and that reaches the received node (11.3 mV at ff_hot_high with W 3 um).
     - Offset rows at the three thresholds (3.14 to 3.89 mV), decision at every corner (1.075 ns worst), settling steps (``doc/sense_amplifier.rst``, Sizing).

Mirror primitive
----------------

Building and simulating the mirror primitive gave three more cases. They come from this project's own benches on the extracted cells.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - A steered mirror's reference cascode has its gate on the far rail, as the outputs' cascodes do, and its drain on the diode node. At ff, 85 C, 1.32 V the diode node of ``mirror_plvt_tx`` sits near 0.89 V, above the 0.55 V that the outputs' mirror drains take, so the reference cascode is in triode (-483.4 mV of margin in ``make headroom`` at commit 4da971b). The reference mirror device then sees about 0.40 V across it against 0.77 V in the branches, and every branch is 6.72% above its weight times the reference current (mirror bench at ff_hot_high, in the ``signoff run`` of ``.ci/run`` at commit 4da971b). The reference cascode is also below 50 mV at tt (-53.2 mV), ss_hot_low (11.1 mV), ff_cold_high (-149.5 mV) and ff, 85 C, 1.08 V (-295.3 mV), and holds only at ss_cold_low, with branch errors that grow from 0.02% there to 0.61% at tt. No cascode size helps, because the diode node always lies above the reference cascode's source. In schematic runs outside the benches (one reference stack and one output stack, an ideal 12 uA, the output at 0.3 V) a mirror of L 2 um and 4 um only cut the error to 2.8% and 1.5%. The other steered cases miss in the same way at ff_hot_high (4.3 to 7.7%).
     - medium
     - None in the primitive. The error is common to every branch biased from such a reference, so it cancels to first order where the transmitter and the replica branches share it, which holds only if their PMOS bias stacks are the same cell (V4). A reference that holds its cascode's drain at the wire's level (an amplifier on the diode) would remove it, and belongs to the transmitter and bias design. Mended at commit 8f40592: the mirror generator draws a regulated reference whose drain is the port RD, the four PMOS cases use it, and the mirror bench holds RD at the outputs' level with the bias cell's amplifier, which takes ``mirror_plvt_tx`` to 0.0042% at ss_cold_low and every case within 0.37% at ff_hot_high (see Bias cell and regulated mirror below). signoff now judges the planted fault.
     - Mirror bench at ff_hot_high, ``make headroom`` (listed miss ``headroom/extracted_tx_at_both_corners``), ``toroid:cell:tx``
   * - M2
     - The threshold of a small pfet_01v8_lvt falls to 0.04 V at ff, 85 C (W 1 um, L 0.35 um), so a plain PMOS mirror with its diode at the cascode drain cannot keep both the reference cascode and the mirror device saturated, whatever the cascode bias. The first plain PMOS cases (commit d57bd91) gave 13 and 30% at ff_hot_high in ``signoff sim signoff/primitives.toml mirror --schematic``.
     - low
     - The plain PMOS cases use W 2 to 4 um and L 1 um per segment, where the threshold stays near 0.2 to 0.27 V at ff, 85 C, and a cascode bias 0.15 V below the diode. They still give 1.9% and 2.3% at ff_hot_high, and the NMOS plain cases meet the row at every corner (0.075% or less), in the ``signoff run`` of ``.ci/run`` at commit 4da971b.
     - Mirror bench at every corner
   * - M3
     - With the cascode of the issue's sizing (W 8 um, L 0.5 um per unit) beside a W 20 um, L 1 um mirror, the output cascode enters triode early at ff, 85 C, and each branch changed by 1.087% over the wire's range, above the 1% of the headroom study.
     - low
     - The transmitter case uses a cascode of W 16 um, L 1 um per unit (four segments of W 4 um), which gives 0.634% at ff, 85 C, 1.32 V and keeps 131 mV of mirror margin at ss, -20 C (``make headroom`` at commit 4da971b). At ff, 85 C, 1.08 V, a crossing, the branches still change by 1.157% over the full 0.1 to 0.5 V, against about 0.2% over the wire's real levels in a review run (V5).
     - ``make headroom``

Review of the mirror changes
----------------------------

The transmitter unit above and rows M1 to M3 were reviewed by a reviewer who saw only the requirements, the plan, this section's rows and the case file. Its figures come from its own ngspice runs of its own schematics (sky130A combined models, gear, one thread), not from the drawn cells, and are indicative. It reproduced the project's figures for M1 and T1 to within a few tenths of a percent and a few millivolts.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - A unit of two W 10 um segments can be cut to the plan's quarter-scale bias diodes and half-unit replicas only with W 5 um segments, and at equal Vsg a W 5 um, L 1 um pfet_01v8_lvt carries 9 to 16% more current per um than W 10 um. With such replicas the worst threshold margin fell to -4.3 mV at ss, 85 C, 1.08 V, a symbol error. Full-unit bias diodes and replicas instead take the energy to 1.61 pJ/bit.
     - high
     - The transmitter unit is drawn as four segments of W 5 um, L 1 um with W 4 um cascodes, so that a quarter unit is one whole segment and every bias diode, replica and transmitter unit is built from the same segment. In the reviewer's runs the margins then came within 0.5 mV of ideal sources at six corners.
     - ``mirror_plvt_tx`` (four segments per unit). The bias diodes and replicas are not built (``toroid:cell:tx``, ``toroid:cell:rx``), and the levels bench must show the thresholds at the level midpoints (``toroid:bench:levels``).
   * - V2
     - The larger transmitter devices carry about twice the junction area on the mirror drains and the wire. With 100 mV of 37 MHz square ripple on VDD (0.5 ns edges) L4 moved by 29 to 30 mV at ss, -20 C, against 15 mV for the plan's W 8 um unit, while the references, decoupled to VSSA, stayed put. That exceeds the 24.6 mV half step there.
     - high
     - Not fixed here. The transmitter layout must keep the diffusion on the mirror drains and the wire small (shared, uncontacted mirror and cascode diffusion, shared cascode drains) and decouple its bias line to VDD. The ripple bench on the extracted lane decides.
     - Not built (``toroid:cell:tx``, ``toroid:bench:ripple``, ``lane:spec:ripple_errors*``)
   * - V3
     - The settling budget counts 205 to 215 fF on the received node and leaves out the transmitter's output capacitance, 25 to 47 fF for this unit (13 to 29 fF for the plan's). The residual 8.8 ns after an L4 to L1 step at ss, 85 C rose from 1.92 to 2.64 mV in a single-node run.
     - medium
     - Not fixed here. The transmitter's output capacitance is counted in the settling budget, and the settling study is repeated with the transmitter on the node.
     - Not built (``toroid:bench:prbs``)
   * - V4
     - M1's error cancels only where the transmitter and the replica branches are biased by the same reference stack. With a fix on one side only, the worst margin at ff, 85 C, 1.32 V fell from 28.8 to 19.6 mV.
     - medium
     - The transmitter and replica PMOS bias diodes are one cell, and any cure for M1 goes into both. Superseded by T3 and Y1, where one regulated reference and one gate line serve both.
     - Not built (``toroid:cell:tx``, ``toroid:cell:rx``, ``toroid:bench:levels``)
   * - V5
     - M1 named only ff, 85 C, 1.32 V, while the reference cascode also leaves saturation at tt, ff, -20 C and ff at 1.08 V, and ``make headroom`` ran only two corners.
     - low
     - M1 lists every corner, and ``make headroom`` runs the five corners of the lane and the crossing ff, 85 C, 1.08 V.
     - ``make headroom`` (listed miss ``headroom/extracted_tx_at_both_corners``)

Guard ring and shielded wire
----------------------------

The two generators and their sixteen cases were reviewed by a reviewer who saw only the plan, the findings R8, S4 and S4a, the generators, the cases and the built layouts. Its figures come from KLayout measurements on the built GDS, damaged copies run through the geometry check, its own Magic extractions and one short ngspice run, all in a folder of its own.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - Magic's resistance extraction ends in signal 11 on a wire that ends in the kit's metal resistor, which the generator draws at the far end so that W and WB are separate ports. Two port labels on one net crash it too. A 500 um met3 wire between two nfets without the end piece extracted at 23.5 ohm in the reviewer's run. A lane wire drawn with the end piece would therefore block the lane's extraction with resistance.
     - high
     - ``end_resistor 0`` leaves the piece out for a wire drawn inside the lane, whose devices end it. The standalone cases keep it, because a cell with no device cannot pass signoff's lvs, so ``shield_m3_lane`` is extracted with capacitance only and the wire bench's resistance is a stand-in from the drawn wire.
     - ``toroid:primitive:shield_rc`` (tool), test ``shield/end_resistor_can_be_left_out``. The lane's extraction with resistance is not built (``toroid:cell:lane``).
   * - P2
     - The ring generator refused a PMOS case in a tub, and the sense amplifier has PMOS reset and latch devices.
     - medium
     - A PMOS case may sit in a tub. Its n-well body joins the deep n-well, so its body is NW. ``ring_p_tub`` now holds ``ccpair_plvt_quad``.
     - drc, lvs and pex of ``ring_p_tub``; test ``ring/inner_pmos_keeps_its_body_in_an_n_ring``
   * - P3
     - A tub had no substrate tie outside it. The extracted tub cases left the substrate as a node tied to ground by the extraction, so a bench driving VSUB would drive nothing.
     - medium
     - ``substrate 1`` adds an outer p+ ring labelled SUB around the tub's n-well ring. ``ring_tub_nvt`` and ``ring_tub_nlvt`` have it.
     - drc, lvs and pex of both cases; test ``ring/substrate_ring_ties_the_outside_of_a_tub``
   * - P4
     - ``ring_tub_nvt`` with its deep n-well deleted still read no open ring.
     - medium
     - A tub's n-well ring counts as closed only when the deep n-well covers its whole hole and meets the ring all around.
     - tests ``geometry/tub_without_deep_nwell``, ``geometry/deep_nwell_short_of_the_well_ring``, ``geometry/deep_nwell_short_of_the_hole`` and ``geometry/deep_nwell_one_grid_step_under_the_well_ring``; row rings
   * - P5
     - A shield cell whose ground net was also tied to a substrate tap read no floating shield, because the check's connectivity started at li1. That is the copy of R8 that must fail.
     - medium
     - ``floating_shields`` also counts every shield whose net reaches a tap or diffusion.
     - tests ``geometry/ground_tied_to_a_substrate_tap``, ``geometry/ground_tied_to_diffusion``, ``geometry/ground_over_a_tap_without_licon`` and ``geometry/shield_strapped_to_a_substrate_tap``; row floating_shields
   * - P6
     - Removing 48 um of one shield between two straps read a gap of 49.9 um and no floating shield, although the wire is bare there.
     - low
     - A shield that does not run the wire's whole length counts in ``floating_shields``.
     - tests ``geometry/shield_piece_removed`` and ``geometry/shield_cut_one_grid_step``; row floating_shields
   * - P7
     - The plan says that Magic extracts no well junctions, but the tech file extracts 120 aF/um2 for the deep n-well and for the p-well over it (``ring_tub_nvt``: 108.8 fF from GR to NW and 132 fF from NW to the substrate). Adding the kit's junction diodes from drawn area on top of that counts the area part twice.
     - low
     - Not fixed here. The ripple bench must add only the difference between the kit's junction model and what the extraction already holds, and print both.
     - Not built (``toroid:bench:ripple``)
   * - P8
     - Magic writes no capacitor between the wire and an aggressor when a shield lies between them, so ``coupling_ratio`` is 0 at any strap pitch and would not show a poorer shield. A floating shield would give about 0.7 by hand.
     - low
     - Not fixed. The row is a stretch row, and ``doc/checks.rst`` states that the figure is the extraction's model. A weak shield shows in ``shield_gap_um`` and ``floating_shields`` instead.
     - stretch row wire_coupling
   * - P9
     - The generator draws no obstruction over the wire, and G was tied to the rails at one end only, about 62.5 ohm of met2 rail from the far straps.
     - low
     - The rails now join at both ends. The keep-out is left to the lane's LEF (S4, S4a).
     - test ``shield/rails_join_at_both_ends``; ``toroid:view:lef``

The reviewer also checked and found no fault in the wire's capacitance (50.3 fF against the 100 fF budget), its resistance (500.75 squares, 23.5 ohm at tt and 19.0 to 28.0 ohm over the resistance corners), the strap spacing (11 per shield, 49.9 um apart), the netlist of the native pair in its tub against its extraction, and the n-well ring's overlap of the deep n-well (1.13 um inside, 0.5 um outside).

Sense amplifier benches
-----------------------

Building the offset, decision and kickback benches on the thesis latch and its conventional baseline gave three more cases. They come from this project's own benches on the schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - The stand-in receiver's references are bare replica diodes. Three amplifiers clocking on them move each reference by about 73 mV with the thesis latch and 230 mV with the conventional cell at tt, far beyond the 2.5 mV that R1 assumed, so received minus reference at the decision instant is set by the references as much as by the received node. The conventional cell also decides wrongly 4 times in two cycles at every corner, and still did with 10 pF on each reference in a trial run, because its own kick moves the received node by about 100 mV.
     - high
     - Each reference of the stand-in receiver is decoupled to VSSA by about 10 pF of native MOS capacitance (K10), and the lane's receiver takes the same.
     - With ``toroid_sa`` the references moved by at most 0.036 mV in the kickback bench and 0.58 mV in the settling steps. The conventional cell still decides wrongly (6 to 8 times in the comparison bench), through its own kick on the received node. The drawn decoupling comes with ``toroid:cell:rx``.
   * - B2
     - At ss, -20 C, 1.08 V the thesis latch regenerates slowly near its trip point (a time constant of about 0.6 ns), so offset trials there do not split the outputs by half the supply within 4 ns and the search fails.
     - medium
     - Not fixed for the thesis latch, which is searched at tt only. The lane's amplifier is searched at all five corners with the read 4.8 ns after the edge (L7).
     - ``offset_saK_corners`` and ``offset_band_saK_corners`` at ss_cold_low and ss_hot_low.
   * - B3
     - The trip point depends on the clock edge. On one sample of the thesis latch at tt, sa3 tripped at 13.2 mV with a 20 ps edge, 16.1 mV with 50 ps and 23.5 mV with 100 ps. The benches use an ideal 50 ps edge.
     - medium
     - Not fixed. The offset bench also takes CLK from one driver shared by three amplifiers, and the lane amplifier's offset sigma rises with it (D12). The lane's drawn clock driver is checked the same way once it exists.
     - ``offset_saK_driven`` and ``offset_band_saK_driven``; ``toroid:cell:lane``

Lane sense amplifier
--------------------

The lane's amplifier ``toroid_sa`` (native preamplifier, latch sized for its own offset, decoupled references, settling steps) was reviewed by a reviewer who saw the requirements, the plan, the plan's review, the limits, the cells, the benches and the figures above, but not the work that led to them. Its figures come from its own ngspice runs on copies of the project's decks and netlists before commit 25f426e (tail of W 2.2 um), gear, 5 ps maximum step and one thread, after it had reproduced the project's settling, decision and kickback figures exactly. Where a row says reasoned, nothing was simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - The decision slows steeply below the corner's supply at ss, -20 C: 1.089 ns at 1.08 V, 1.29 ns at 1.06 V, 1.43 ns at 1.05 V, 1.78 ns at 1.03 V and 2.66 ns at 1.00 V, and at ss, 85 C 1.25 ns at 1.03 V. The latch's lvt input pair sits at the preamplifier's output, about 0.35 V below VDD at these corners, with about 0.13 V of overdrive at 1.08 V. The ripple row holds VDD 50 mV lower for half of each ripple period, and the launch delay of 1.2 ns assumes decisions near 1 ns.
     - high
     - Not fixed here. In this project's runs at ss, -20 C, 1.03 V, loads of L 13 um gave 1.11 ns but about 0.6 mV more offset sigma, and a native latch input pair (W 2 um, L 0.7 um) gave 1.38 ns. The launch delay must be sized against the decision at the ripple's trough, or the latch given more overdrive.
     - ``toroid:bench:ripple`` carries the requirement. The ripple bench and the delay chain are not built.
   * - L2
     - The latch remembers its previous decision. The next trip point moves against the last decision by 0.5 to 1 mV at tt, 0.25 to 0.5 mV at ss_cold_low, 0.5 to 1 mV at ss_hot_low and 1 to 2 mV at ff_hot_high, because SP and SN are not fully reset in 5 ns. Every offset trial starts from a DC reset, so the offset rows cannot see it.
     - medium
     - Not fixed. An equaliser between SP and SN in reset is the candidate, with kickback and decision checked again. Until then the shift is a term of the decision margin.
     - Not covered. An offset variant that decides a full-scale cycle of each sign before each trial is not written, and the margin rows wait for the levels bench (``toroid:bench:levels``).
   * - L3
     - The stand-in receiver carries the extracted wire (about 50 fF of the 100 fF budget) but no transmitter output or wiring. At ss_hot_low, L4 to L1, 30 fF more on RX took the residual from 4.29 to 6.36 mV at 8.8 ns, and 60 fF more to 8.92 mV.
     - medium
     - Not fixed in the stand-in. The lane's own RX capacitance decides, and the residual is judged against the margin rows (K11).
     - prbs on the extracted lane at ss_hot_low (``toroid:bench:prbs``).
   * - L4
     - At ff_cold_high L4 lies only 22.9 mV above threshold 3 (half step of the settling steps). With the offset band, the latch's memory (L2), the residual and the diode and mirror mismatch, about 5 mV would be left. The sum is reasoned from the figures above.
     - medium
     - Not fixed. The receiver unit is sized when the receiver is drawn.
     - ``threshold_margin`` and ``threshold_margin_mismatch`` (``toroid:bench:levels``, ``toroid:cell:rx``).
   * - L5
     - References decoupled by 10 pF have a time constant of 100 to 210 ns and do not follow a supply-driven change of the replica currents within a symbol, while RX follows its own within about 2 ns. Reasoned, 1 to 2.5 mV.
     - medium
     - Not fixed. The ripple bench places the real replicas with their decoupling and prints RX less each reference at every decision.
     - ``toroid:bench:ripple``.
   * - L6
     - With 10 pF each the references take 0.68 to 1.08 us to come within 0.5 mV of final after their currents start. Every bench starts from an operating point.
     - low
     - The datasheet states the wake-up time.
     - ``toroid:doc:datasheet``.
   * - L7
     - The offset bench reads the decision 4 ns after the edge. At ss_cold_low a probe within about 1 uV of the trip has not decided by then, so most searches there fail.
     - low
     - Fixed for the lane's amplifier. The bench reads 4.8 ns after the edge, just inside the lane's 5 ns high phase, takes a trial short of half the supply by its sign within 10 mV of the trip, and every search of the rows at ss_cold_low and ss_hot_low completes.
     - ``offset_saK_corners`` and ``offset_band_saK_corners``.
   * - L8
     - The tail kept only 30 to 44 mV of saturation margin with RX at L1, against 50 mV for every mirror device.
     - low
     - Fixed in commit 25f426e: the benches' NB diode is W 8 um and the tail W 8.8 um, which gave 105 to 134 mV at the five corners with the same current.
     - Operating points of this project (``doc/sense_amplifier.rst``, Sizing). The rows above ran with the wider tail.
   * - L9
     - Averaged over a cycle the three amplifiers draw 51 to 67 uA, above the 40 uA of the preamplifiers' line in the energy table. Reasoned, about 1.37 pJ/bit against 1.5.
     - low
     - The reset current (37 to 40 uA) is the preamplifiers' line. The rest is the latches' switching, which the table counts with the latches, decoder and flip-flops.
     - ``supply_reset_ua`` and ``supply_cycle_ua`` of the decision bench; the energy row waits for prbs (``lane:spec:energy*``).
   * - L10
     - The bypass fault was planted on the MISON side only, where R7 asks for each side.
     - low
     - ``tests/faults/bypassed_isolation_p.patch`` plants it on MISOP too.
     - ``faults/bypassed_isolation_fails_kickback_at_tt`` and ``faults/bypassed_isolation_p_fails_kickback_at_tt``, both listed misses.

The reviewer also checked and found no fault in the decoupling (158 to 162 ohm at 100 MHz, so ``m=`` on the kit subcircuit takes effect), the kickback's independence of the decoupling (6.79, 6.84 and 6.99 mV at ff_hot_high with 42, 4 and 1 units, 6.97 mV with 20 ps clock edges), the native pair's saturation at each threshold at five corners, the settling bench's sampling instant and its referral through the gain, the load and tail mismatch being inside the offset samples, and 200 ps clock edges (0.03 to 0.04 ns slower).

Review runs after the fourth landing
------------------------------------

After the mirror, ring, shielded wire and sense amplifier had landed (commit 10847aa), a study of the transmitter's reference and a fresh review of the revised bias, ripple, logic, energy and CI parts of the plan changed the plan again. Their figures come from the reviews' own ngspice runs on schematics (sky130A combined models, ideal sources and capacitors), not from this project's cells, and are indicative. X1 and X2 concern this project's files.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T3
     - No diode-connected reference copies a unit whose cascode gate is at VSS. A copy of the project's reference gave +6.6% against its own stack current at ff, 85 C, 1.32 V with its cascode 0.48 V out of saturation, and a level-shifting common-gate reference without an amplifier gave 4.2 to 7.3% at every corner. A reference stack equal to one unit with its drain held at the level diode's node by a small amplifier that drives the gate line kept every branch within 0.46% at the lane's five corners and 0.87% at ff, 85 C, 1.08 V, with 64 to 69 degrees of phase margin and start-up within 1.8 us.
     - high
     - Not fixed yet. The bias cell holds one regulated reference, a quarter-unit segment stack whose drain the amplifier holds at the level diode's node. Its native devices keep L between 0.65 and 0.9 um, its capacitors are drawn, and the mirror primitive gains a reference whose drain is a port of its own.
     - Not built (``toroid:cell:bias``, ``toroid:bench:bias``). The rows ``bias_phase_margin`` and ``bias_startup`` and ``mirror_ratio`` on the regulated cases at every corner (``primitives:spec:mirror_ratio*``) will cover it.
   * - T4
     - An NMOS copy of IREF whose drain sits at 0.2 to 0.3 V carried 3 to 9% less than its diode-connected device, and 3 to 3.7% less even at L 8 um.
     - medium
     - Not fixed yet. The IREF diode's drain sits below a native level diode, at the drain voltage of its copies (about 0.31 V), which took the copies within 0.11% of IREF in the study.
     - Not built (``toroid:cell:bias``). The row ``bias_copy_error`` will print every copy against IREF at every corner (``lane:spec:bias_copy_error*``).
   * - X1
     - The pending row of the primitives' removed-unit fault called the fault a fault of signoff, while signoff judges a fault only on a row that passes without it, and ``mirror_ratio`` misses at ff_hot_high (M1).
     - low
     - Fixed in commit fee44da. The row ``primitives:faults:removed_mirror_unit`` gives the design reason (M1) and names the regulated references of T3 that will close it, without ``tool:``.
     - ``signoff lock`` (the row is on the locked list). signoff judges the fault once ``mirror_ratio`` passes on every case (``toroid:cell:bias``).
   * - X2
     - The lane's sign-off took 951 s on two pinned CPUs on schematics alone, 423 s of it the narrowed-pair fault's rerun of 30 offset samples, while extraction, levels, prbs and ripple were still to come in a 60-minute run.
     - high
     - Each part of the CI run has a share of the 60 minutes, kept beside its measured time in ``doc/ci_time.rst``. A part over its share is made shorter before anything is added to it.
     - ``doc/ci_time.rst``, timed on two pinned CPUs in the closing note of every change that adds to the run.
   * - Y1
     - Two regulated references, one for the transmitter and one for the replicas, each a quarter-unit stack with its own NMOS copy, differ at random by about 7 to 10% sigma, or 16 to 22 mV sigma at the L4 to threshold 3 decision against a 27 mV half step.
     - high
     - Not fixed yet. One regulated reference and one gate line serve the transmitter and the replicas. The replica branches are segments of the transmitter's own mirror array about its centre, and their currents run to the receiver beside the wire. The pending rows of the transmitter and the receiver say so.
     - Not built (``toroid:cell:tx``, ``toroid:cell:rx``). ``threshold_margin_mismatch`` with mismatch in the bias, the transmitter and the replica array (``toroid:bench:levels``) will cover it.
   * - Y2
     - prbs and ripple at five corners with the fault's rerun come to 44 to 55 minutes on two cores at the plan's 8 to 10 CPU minutes a run, against 25 minutes of shares, and the lane's drc, lvs, extraction and layout faults had no share.
     - high
     - The shares are rebalanced with slack and a share for the lane's layout checks, and ``doc/ci_time.rst`` keeps them beside the measured times (fixed here). Not done yet: one 127-symbol run of the first assembled path is timed when the levels bench exists, prbs takes a maximum step chosen for the decisions, and the offset search is shortened when the amplifier is extracted.
     - ``doc/ci_time.rst``. The timed run comes with ``toroid:bench:levels``, the step with ``toroid:bench:prbs``, and the shorter offset search with ``toroid:cell:sa``.
   * - Y3
     - An inverter chain does not track the decision with supply. Ten lvt stages at ss, -20 C slowed 14% from 1.08 to 1.03 V (1.351 to 1.538 ns), while the decision slowed 63% (L1). A chain that clears the trough costs about 0.6 ns of settling at ss, 85 C.
     - medium
     - Not fixed yet. The launch is timed by a replica of the sense amplifier at the transmitter's end that decides a fixed, large input, followed by a short chain. The plain chain is the fallback.
     - Not built (``toroid:cell:logic``, ``toroid:bench:timing``). The row ``launch_margin`` at each corner and at the ripple's trough, with the settling window printed, will cover it (``lane:spec:launch_margin*``).
   * - Y4
     - With the cascode gate at VSS the mirror's source-drain voltage moves one for one with VDD. Under 100 mV of ripple at ss, -20 C a unit on the regulated line moved -3.5% and +4% 3 ns after each edge and 0.5 to 1% late in the half period, while the decoupled references stayed put, so L4 against threshold 3 moved 7 to 9 mV. More capacitance on the reference drain made it worse.
     - medium
     - Not fixed yet. The transmitter bench reads the received node 1, 3 and 8.8 ns after a 100 mV supply step with the real loop and load. The levers are a longer mirror, a loop that does not react to one edge, cascode wells tied to the mirror drain, and replica lines that respond as the received node does.
     - Not built (``toroid:bench:tx_supply``, the stretch row ``tx_supply_step``), then ``ripple_errors`` (``toroid:bench:ripple``).
   * - Y5
     - The logic draws about 80 uW at ff, 85 C, 1.32 V (ten chain stages 24 uW, four flip-flops and clock buffers about 40 uW, cascode drivers about 10 uW), not 40 uW, which takes the lane to about 1.43 pJ/bit.
     - medium
     - Not fixed yet. The energy table carries 80 uW for the logic and one reference. The logic is measured at ff, 85 C, 1.32 V as it is built, and the replicas' scale and the logic sizes are the levers.
     - Not built (``toroid:cell:logic``). The logic bench's supply current, then the ``energy`` row from prbs (``lane:spec:energy*``).

The study of the transmitter's reference also ran the project's sense-amplifier benches on the amplifier's schematic outside its locked corners and seed, and found no fault: offset sigma of 3.43, 3.42 and 4.09 mV with seed 4242 (bands within -12.8 and +11.8 mV), and at sf and fs at -20 C, 1.08 V and at 85 C, 1.32 V, ss at -20 C, 1.32 V and ff at 85 C, 1.08 V, a decision of 0.84 ns at worst, kickback of 6.8 mV at worst, settling residuals of 2.7 mV at worst at 8.8 ns, and no wrong decision. These runs are the study's, and this project has not repeated them.

The fresh review found these parts of the plan sound: the amplifier reaches the gate line it needs at ss, -20 C, 1.03 V (0.193 V, with its tail node at 0.158 V), the transmitter keeps 0.245 V across the mirror and 0.285 V across the cascode at the ripple's trough with L4 at 0.5 V, the amplifier's own offset moves the current negligibly, and no dead state at start-up was found by reasoning.

Drawn sense amplifier
---------------------

The three amplifiers were drawn from the library's parts (commit 7c7b4d2 and the commits before it), and a fresh reviewer read the layout scripts, the extracted netlists and the benches, and ran its own copies of the offset, memory and preamplifier benches on the extracted ``toroid_sa`` at tt and ss_cold_low without mismatch. D1 to D8 are its findings; D9 to D11 come from this project's own runs of the extracted cell, named in each row.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - XP and XN carry 28 and 33 fF of wiring on the 46 kOhm loads, so the preamplifier's output time constant is 2.10 to 2.17 ns against 0.80 to 0.83 ns on the schematic, its gain falls from 5.1 to 4.8, and 5 ns of reset leave XP - XN 19 to 24 mV from rest after a full-scale decision. The extracted cell's memory is 7.2 to 7.75 mV at tt against 0.06 mV on the schematic.
     - high
     - Not fixed. The XP and XN tracks run about 50 um from the pair's drain straps through the load to the latch's input pair; the load and input pair must sit at the pair's drain straps, for about 10 fF. The memory row is a stretch row and is printed.
     - The memory bench (``sa_memory``, printed by ``signoff run``) and the preamplifier bench (``signoff sim signoff/lane.toml preamp``).
   * - D2
     - The halves are not symmetric: without mismatch the extracted cell trips at +1.56 mV at tt on all three thresholds, against 0.06 mV on the schematic. XN lies beside the long VSSA track and XP beside TAIL (XN to VSSA 15.2 fF, XP to VSSA 12.0 fF), CLK couples 2.67 fF to LP and 1.72 fF to LN, and SP and SN see TAIL and XN unequally.
     - medium
     - Partly fixed. CLK now lies three empty track positions below OUTP, which takes its coupling to 2.10 fF on LP and 1.66 fF on LN and the trip without mismatch to +0.4 mV at tt and +0.9 mV at ff_hot_high. XN still carries 5.5 fF more than XP.
     - The offset band rows at every corner (``offset_band_saK``, ``offset_band_saK_corners``), which include the systematic offset.
   * - D3
     - SP and SN carry about 42 fF each, because the isolation pair sits at the right end of the lower row and the cross-coupled NMOS and the equaliser at the left end of the upper row, and at the second edge of the memory deck SP - SN is still 9 to 10 mV with MEQ on.
     - medium
     - Not fixed. Reversing the upper row to put them over the isolation pair was tried with the track order of D2 and made the memory at tt worse (10.6 mV against 7.75 mV), so it was not kept.
     - The memory bench; the offset and kickback rows.
   * - D4
     - Segmenting the devices changes their currents against the schematic by the narrow-width effect: the drawn tail (four 2.2 um segments) carries 9.87 uA against 12.30 uA for the schematic's single W 8.8 um device at ss_cold_low from the benches' NB diode (W 8 um), and at tt the schematic overstates the cross-coupled NMOS by 13%, the tail by 11% and the latch's input pair by 9%.
     - medium
     - Not fixed. The schematic should carry the drawn segments (four MTAIL of W 2.2 um), and the NB diode of the benches and of the bias cell should be drawn from the same segment so that the mirror ratio holds.
     - The schematic against extraction table in ``doc/sense_amplifier.rst``.
   * - D5
     - The INP gate strap of the preamplifier's pair runs 0.4 um beside the XN drain strap over the part's height (INP to XN 3.03 fF, INN to XP 3.15 fF, INP to INN 2.47 fF), and INP carries 12.5 fF of wiring per amplifier. The received node with three amplifiers reads 188.7 fF extracted against 169.0 fF on the schematic at 100 MHz, about 12% more time constant. INP has no measurable coupling to CLK (under 0.001 fF) or to the outputs.
     - medium
     - Not fixed. A pair option that keeps gate straps away from drain straps, for example with a body strap between them.
     - The settling steps (``signoff sim signoff/lane.toml settle``), then the levels bench (``toroid:bench:levels``).
   * - D6
     - The offset bench's rule for slow trials took any trial read short of half the supply by its sign, so at ss_cold_low a probe 8 mV from the trip with 0.41 to 0.49 V of split passed, and a comparator that never latches would get a clean trip.
     - medium
     - Fixed: a trial read short of half the supply counts only within 10 mV of the trip, the decision row's overdrive, and further out it fails the run. Whether the amplifier latches is the decision row's to judge. The memory bench keeps the sign rule without that limit.
     - ``offset/slow_trial_far_from_the_trip_fails``, with cases at 9.85, 10.05 and 10.15 mV from the trip.
   * - D7
     - The kickback bench now counts failed and wrong decisions instead of stopping, and no row reads them, so a latch that never resets still gets a figure; both bypass faults are such cases. The documents described the older gate-to-VDD patch.
     - low
     - The bypasses stay listed misses (R7). ``signoff/pending``, ``tests/misses`` and ``doc/sense_amplifier.rst`` now describe the metal bypass and its figures. The decision row fails a latch that does not decide.
     - ``faults/bypassed_isolation_fails_kickback_at_tt`` and ``faults/bypassed_isolation_p_fails_kickback_at_tt`` (listed misses); ``decision_delay``.
   * - D8
     - The narrowed-pair fault narrows the sheet with the layout, so nothing shows that the layout narrowed alone fails LVS, and only the INP half is narrowed, so the layout's own +1.56 mV points the same way as the fault.
     - low
     - Left as is. A layout narrowed alone was extracted once by hand and ``signoff extract`` refused it (MPAP W 20 um in the layout against 25 um in the schematic). The fault moves the means by about 10 mV, far beyond the systematic part.
     - The ``[[fault]]`` entry ``narrow_input_pair`` on ``offset_band_sa3`` in ``signoff run signoff/lane.toml``.
   * - D9
     - With wiring resistance the extracted ``toroid_sa`` kicked RX by 11.61 mV at tt and 10.98 mV at ss_hot_low, against 6.67 and 6.51 mV with capacitance only. Removing every resistor of VSSA from the resistive netlist gave 6.63 mV at tt (6.59 mV with VDD's removed too), so the kick comes from the resistance of VSSA inside the cell, whose 8,028 resistors lie mostly in the tap rings. Widening the supply tracks and tying them to their rings at both ends gave 11.07 mV.
     - high
     - Not fixed. The lane signs off with capacitance only, so signoff passes the kickback row on a figure that the resistive netlist exceeds. The VSSA path from the tail and the latch's sources to the tub ring must be found and made low in resistance. ``doc/ci_time.rst`` sets the two extractions side by side.
     - The resistive runs in ``doc/ci_time.rst`` (Parasitics).
   * - D10
     - The decision takes 1.40 to 4.19 ns after extraction (run of commit b5740f5) against 0.38 to 1.22 ns on the schematic, and 53 fF of wiring on each of LP and LN makes most of it.
     - high
     - Not fixed. A latch drawn as one array with short local wiring.
     - ``decision_delay`` (pending).
   * - D11
     - After a full-scale decision the extracted cell's trip moves by 52 to 57 mV at ss_hot_low and by about 54 mV at ss_cold_low, because its 4 ns decisions and slow preamplifier leave the latch and XP, XN far from rest when the next symbol is decided. In the lane this would decide symbols wrongly at the slow corners.
     - high
     - Not fixed. D1 and D10 are the levers. In the CI run of commit 6f0670a, after D2's three empty track positions, the shifts are 58.75 to 66 mV at ss_hot_low and 57.75 to 58.75 mV at ss_cold_low; the same bench gave 55.5 to 56.5 mV at ss_cold_low on the layout before them.
     - The memory bench at every corner (``sa_memory``, printed), then ``symbol_errors`` (``toroid:bench:prbs``).
   * - D12
     - At ff_hot_high offset sigma reaches 5.17 mV, its band 16.8 mV, and 18.8 mV with a shared CLK driver.
     - high
     - Systematic part cut (D2). Sigma not mended: each lever slowed ``decision_delay`` over a tenth or gained nothing.
     - ``offset_saK_corners``, ``offset_saK_driven`` (pending).

Bias cell and regulated mirror
------------------------------

The bias cell ``toroid_bias`` and the mirror's regulated cases (commit 8f40592) were given to a fresh reviewer, who read the architecture's bias and ripple sections, the schematics, the layout script, the extracted cell and the benches, and ran its own ngspice decks on copies of the extracted netlist with the bias bench's fixture (one thread, the kit's combined models). B1 to B8 are its findings. N1 to N3 come from this project's own runs while the cell was sized and the mirror cases were moved to the regulated reference. The reviewer did not run DRC, LVS or resistance extraction, which ``signoff run`` and ``doc/bias.rst`` cover.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - The reference stack is built from a W 2.5 um, L 1 um segment, while the primitive case ``mirror_plvt_tx`` is built from W 5 um segments, and W 5 um sits on the pfet_01v8_lvt model's bin edge between 3 to 5 and 5 to 7 um. A unit of four W 5 um segments on the cell's PG, the wire at 0.31 V, carried 11.6% (ss, -20 C, 1.08 V), 9.6% (ss, 85 C), 19.4% (ff, -20 C, 1.32 V), 15.3% (ff, 85 C) and 15.4% (tt) less than IREF, while eight W 2.5 um segments on the same PG read within 0.06%.
     - high
     - Fixed in the plan of the transmitter. The transmitter's and the replicas' segment is the bias stack's (W 2.5 um, L 1 um, cascode W 2 um, L 1 um, eight per unit), inside one model bin, and ``toroid:cell:tx`` in ``signoff/pending`` says so. The bias bench holds a unit of that segment on PG (B2). ``mirror_plvt_tx`` stays a primitive case and is not the transmitter's unit. The library's device table has no W bins for the lvt devices, so the generator does not refuse a segment on a bin edge.
     - ``bias_copy_error`` (the transmitter unit's line); with a W 5 um unit in the bench the row reads 15.386% at tt on the extracted cell.
   * - B2
     - The reference stack's copy figure sums the cascode currents into RD, which equal MSINK's by construction, so a reference stack of the wrong size passed every bias row.
     - medium
     - Fixed: the bias bench puts a stand-in transmitter unit of eight W 2.5 um segments, sized in the bench and not read from the cell, on PG with its drain at 0.3 V and holds it against IREF under ``copy_error_pct``. It reads -0.050 to +0.040% on the extracted cell.
     - ``bias_copy_error``; ``bias/failed_part_exits_non_zero`` (a log without the unit fails).
   * - B3
     - A 100 mV, 37 MHz square on VDD at ss, -20 C, 1.08 V moved a unit on PG by +8.3/-8.5% 1 ns after each edge, +7.1/-7.2% at 3 ns and +4.4/-4.8% late in the half period, against +3.5/-4.2%, +1.9/-2.5% and +1.9/-2.5% with an ideally tracking PG. About 59 fF of PG's extracted capacitance goes to VSS, mostly under the MIM bottom plates, and moving it to VDD brought the late error to 2.8 to 3.1%. Three times the line capacitor gave 3.3 to 3.5% late.
     - medium
     - Not fixed here. The received node's response to the step is measured with the real loop by the transmitter bench, and the levers of the architecture (a longer mirror, a slower loop with more line capacitance to VDD, cascode wells, matched replica lines) are joined by a VDD plane under the MIM bottom plates.
     - ``toroid:bench:tx_supply`` (stretch row ``tx_supply_step``), then ``ripple_errors``.
   * - B4
     - The bench loads IRX with an nfet_01v8_lvt diode of the tail's own size (W 8.8 um, L 1 um), which would make 3 uA tails. A diode at the tail ratio (W 2.03 um) puts NB higher, and IRX then read -0.46% (tt), -0.71% (ss_cold_low), -0.98% (ss_hot_low), -0.30% (ff_cold_high) and -0.67% (ff_hot_high), and -1.99% at fs, -20 C, 1.08 V and -1.11% at ss, -20 C, 1.03 V. The IRX output cascode then has -143 mV of margin at ff, 85 C, 1.32 V, and -52 mV with the bench's diode.
     - medium
     - Not fixed. The NB diode is drawn with the receiver, which must keep NB low enough for IRX to hold 1% over the crossings (a lower current density in the NB diode and the tails, or a larger IRX into a full-size diode), and the bias bench then loads IRX with that diode.
     - ``toroid:cell:rx``; ``bias_copy_error`` once the bench takes the receiver's diode.
   * - B5
     - The Miller capacitor's right-half-plane zero lies near gm/Cc, 34.5 uS over 2 pi times 3.77 pF, or 1.46 MHz, only 2.6 times the unity-gain frequency at ff_cold_high, and the gain margin is 8.2 to 10.4 dB at every corner. No row holds the gain margin. A 30 kOhm resistor in series with the Miller capacitor gave 76 to 80 degrees and 23 to 24 dB in the reviewer's runs.
     - low
     - Not fixed. A drawn nulling resistor (the library's resistor pair) is the lever if the transmitter's load or the ripple bench needs more margin; the bench does not print the gain margin.
     - ``bias_phase_margin``.
   * - B6
     - From a supply that is already up with PG at VDD, PG slews at about 0.21 V/us, and IRX reaches 1% only after 5.55 us at ss, -20 C, 1.08 V with a 16% overshoot, and after up to 6.4 us at ff, 85 C, 1.32 V from PG at VSS and RD at VDD. The row's 1 us ramp passes, and no dead state was found from seven forced starting states at four corners.
     - low
     - Not fixed. The row asks for a 1 us ramp. A start-up pull on PG or a larger tail would be needed for a brown-out.
     - ``bias_startup`` (1 us ramp only).
   * - B7
     - The amplifier's tail MT1 has -4 mV of saturation margin at ss, -20 C, 1.08 V and -25 mV at fs, -20 C (TAIL at 0.105 and 0.081 V), and the reference cascode MRC has 45 mV at ff, 85 C, 1.32 V, against the 50 mV rule for mirror and bias devices.
     - low
     - Not fixed. The tail sets only the loop's gain and bandwidth, which the margin row holds, and MRC is an output cascode at VSS at the fast corner, where the architecture allows triode if the current holds (0.005% there). A shorter tail would clear MT1.
     - ``bias_phase_margin``, ``bias_copy_error``.
   * - B8
     - The steered NMOS mirror cases now switch their cascode gates between VSS and VC, so no row holds an NMOS mirror whose cascodes are driven to VDD, and the ff_hot_high miss of that mode left the pending list.
     - low
     - Stated in ``doc/checks.rst`` (Mirror bench). The lane has no NMOS steered mirror.
     - Mirror bench at every corner.
   * - N1
     - With the review study's 1 pF Miller and 2 pF line capacitors (T3) the cell's schematic gave 33 to 42 degrees of phase margin, because the quarter-unit stack's small transconductance puts the Miller capacitor's right-half-plane zero near the unity-gain frequency.
     - high
     - The Miller capacitor is 4.07 pF (four MIM plates of 22.4 um) and the line capacitor 1.19 to 1.32 pF, which give 56.1 to 62.1 degrees after extraction.
     - ``bias_phase_margin``.
   * - N2
     - The IREF diode and MSINK drawn in the schematic as single devices of W 8 um and W 2 um put MSINK 13.9% low at tt, because the kit's models treat the two widths differently, and about 2% stayed at ss and ff with ``nf`` set.
     - medium
     - The schematic repeats each W 1 um segment as the layout draws it (MDIODE1 to MDIODE8, MSINK1 and MSINK2), and the copies match within 0.042%.
     - ``bias_copy_error`` on the extracted cell, LVS of ``toroid_bias``.
   * - N3
     - The steered NMOS cases with a diode-connected reference missed ``mirror_ratio`` at ff_hot_high by 4.3 and 5.7% (M1), and the regulated reference cannot serve them, because the bias amplifier's native pair cannot sense a drain near VDD.
     - low
     - Their bench switches the cascode gates between VSS and VC (0.263 and 0.369% at ff_hot_high), see B8.
     - ``mirror_ratio``.
