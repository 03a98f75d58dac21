Bias cell
=========

``toroid_bias`` turns the lane's reference current into the one regulated PMOS gate line PG that the transmitter's and the replicas' branches share, and into a quarter-unit copy IRX that the receiver turns into the sense amplifiers' tail line NB. It sits at the transmitter's end of the wire.

Circuit
-------

IREF (12 uA sourced into the pin) flows through a native level diode (nfet_03v3_nvt, W 2 um, L 0.8 um) into eight segments of nfet_01v8_lvt (W 1 um, L 1 um each) that form the IREF diode. The gate of the lvt diode is the IREF node itself, so its drain X sits one native Vgs below its gate, at 0.29 to 0.34 V over the corners. Two more segments of the same device (MSINK) draw IREF/4 out of the reference drain RD. Because the amplifier holds RD at X, the IREF diode and its copy work at one drain voltage, as design review T4 asks.

The reference stack is two segments of the segment that the transmitter and the replicas are to be built from: a pfet_01v8_lvt mirror device of W 2.5 um, L 1 um, its output cascode (W 2 um, L 1 um) with the gate at VSS, and its dump cascode of the same size with the gate at VDD and its drain on VSS. A transmitter unit is eight such segments. Its drain is RD, so the reference works at the transmitter's current density (1.5 uA per segment) and at the mirror drain voltage of every branch. The segment must be the same device in the same model bin as the branches' segments. The primitive case ``mirror_plvt_tx`` uses W 5 um, which sits on the model's bin edge between 3 to 5 and 5 to 7 um, and four such segments on this PG carry 9.6 to 19.4% less than IREF (design review B1), so the transmitter is to be drawn from the W 2.5 um segment. The amplifier compares RD with X and drives PG. A rise of RD means too much PMOS current, and the amplifier raises PG, which cuts it.

The amplifier ``toroid_bias_amp`` has a native input pair (two segments of W 0.5 um, L 0.9 um each side, INP on RD and INN on X), a pfet_01v8_lvt mirror load (two segments of W 1.25 um, L 2 um each side) and a tail of two nfet_01v8_lvt devices of W 2 um, L 1 um in series on the IREF line, which carries 1.25 to 1.40 uA. The tail is not a copy of IREF and is not held to the copy row.

IRX is a second stack identical to the reference stack, on PG. It sources IREF/4 into the receiver's NMOS diode on VSSA, which is drawn with the receiver.

The loop is compensated by a Miller capacitor from PG to RD, four plates of the kit's MIM capacitor of 22.4 by 22.4 um (4.07 pF, bottom plates on PG), and PG is decoupled to VDD by eight pfet_01v8_lvt MOS capacitors of W 7.5 um, L 5 um (1.19 to 1.32 pF). The review study's 1 pF Miller and 2 pF line capacitors (design review T3) gave 33 to 42 degrees of phase margin on this cell's schematic, because the Miller capacitor makes a right-half-plane zero with the small transconductance of a quarter-unit stack. The larger Miller capacitor and smaller line capacitor bring the margin to 56 degrees or more after extraction. The unity-gain frequency is 0.33 to 0.56 MHz, so the loop does not follow a single supply edge.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - description
   * - IREF
     - input
     - 12 uA sourced into the cell
   * - PG
     - output
     - regulated gate line of every PMOS mirror segment
   * - IRX
     - output
     - IREF/4 sourced to the receiver's NB diode
   * - VDD
     - supply
     - lane supply
   * - VSS
     - supply
     - transmitter ground, the p-well of the tub
   * - VSUB
     - supply
     - substrate ring outside the tub, reaching no device

Layout
------

``layout/toroid_bias.tcl`` draws the cell from the library's generators with ``layout/assemble.tcl``, as ``toroid_sa`` is drawn. The lower row faces up and holds the NMOS parts and the Miller capacitor, the upper row is flipped and holds the PMOS parts, and the port straps run on metal3 into a channel of metal2 tracks between them.

.. list-table:: Parts of ``toroid_bias`` (W and L per segment in um, two rows, one dummy at each row end)
   :header-rows: 1

   * - part
     - generator
     - device
     - segments
   * - copies
     - mirror, ``cascodes 0``, ``regulated 1``
     - nfet_01v8_lvt W 1, L 1
     - IREF diode 8 (drain on X), MSINK 2 (drain on RD)
   * - level
     - pair, A and B in parallel
     - nfet_03v3_nvt W 0.5, L 0.8
     - 4
   * - pair
     - pair
     - nfet_03v3_nvt W 0.5, L 0.9
     - 2 each
   * - tail
     - pair, ``sources split``, in series
     - nfet_01v8_lvt W 1, L 1
     - 2 each
   * - miller
     - mim
     - cap_mim_m3_1, 22.4 by 22.4
     - 4 plates
   * - stack
     - mirror, ``steered 1``, ``regulated 1``
     - pfet_01v8_lvt W 2.5, L 1, cascodes W 2, L 1
     - reference 2, IRX 2
   * - load
     - pair
     - pfet_01v8_lvt W 1.25, L 2
     - 2 each
   * - line
     - pair, gates on PG, the rest on VDD
     - pfet_01v8_lvt W 7.5, L 5
     - 4 each

The cell sits in a deep n-well tub, with a p+ ring on VSS inside it, an n-well ring on VDD and a p+ substrate ring (VSUB) outside. The tub gives the NMOS copies and the native devices a body on VSS instead of the substrate, which the ripple bench drives with the aggressor, so that a substrate step reaches the IREF diode and its copy only through the tub's junction. The cell measures 14,110 um2 (``signoff run`` of a scratch configuration on the tree of commit 8f40592), of which the Miller capacitor takes about 2,000 um2. The extracted MIM capacitor reads 4 to 5% above the kit's model, because Magic adds metal4 to metal3 coupling over every plate.

The geometry check (``checks/geometry.py --parts``) reads only pair and resistor parts, so the centroids of the bias cell's mirror parts are not checked in its assembled GDS. The same parameter sets built on their own were checked clean while the mirror options were written.

Bias bench
----------

``benches/bias.tcl`` runs the extracted cell at every corner in five ngspice runs (one thread, gear). IREF comes from a pfet_01v8_lvt mirror (W 8 um, L 2 um) on a supply of its own, fed by an ideal 12 uA, and is measured at the pin. IRX drives an nfet_01v8_lvt diode of W 8.8 um, L 1 um, the size of the amplifiers' tail device, through an ammeter. PG carries a pfet_01v8_lvt of W 155 um, L 1 um with drain, source and body on VDD, the gates of about 62 transmitter and replica segments.

- ``copy_error_pct``: MSINK and the reference stack against IREF/4, IRX against IREF/4, and one transmitter unit on PG against IREF. The unit is a bench stand-in of eight segments of the transmitter's segment (pfet_01v8_lvt W 2.5 um, L 1 um, cascode W 2 um, L 1 um with its gate at VSS) whose drain is held at 0.3 V. Its size is written in the bench, not read from the cell, so a reference stack of another segment shows as an error. The stack's own figure equals MSINK's by construction, because both are the current through RD. MSINK and the stack are found in the extracted netlist by their terminal nets (MSINK: drain RD, gate IREF, source VSS; the stack: the output cascodes with drain RD and gate VSS), and their drain currents are summed over the segments. A copy that is not found fails the bench.
- ``phase_margin_deg``: the bench writes a copy of the netlist in which the gate of the amplifier's INP device moves to a port of its own, fed from RD through 1 TH and from an AC source through 1 F. The loop gain is read from the source round to RD. A gain under unity at 1 Hz, no unity crossing, or positive feedback fails the bench.
- ``startup_us``: VDD ramps from 0 over 1 us, and the supply of IREF's source ramps over 1 us ending 0.5 us before, with, or 1 us after the end of the VDD ramp. The figure is the time from the end of the VDD ramp until IREF, MSINK, the stack and IRX are each within 1% of their final value, the value at 12 us after the ramp. A run whose currents still move by more than 0.1% over its last 3 us, or end more than 1% from the operating point, fails the bench.
- ``supply_ua``: the cell's VDD current and IREF, less IRX, which goes to the receiver, beside the energy table's 17 uA.

Results
-------

Figures of the ``signoff run signoff/lane.toml`` inside ``.ci/run`` on a clean clone of commit e14db0a, on the extracted cell. ``signoff sim signoff/lane.toml bias`` on the tree of commit 8f40592, before the bench held the transmitter unit, gave the same figures for everything else.

.. list-table::
   :header-rows: 1

   * - corner
     - largest copy error (IRX)
     - MSINK and stack
     - transmitter unit
     - X, PG
     - phase margin, unity gain
     - latest start-up (IREF after VDD)
     - VDD, VDD plus IREF less IRX
   * - tt
     - 0.172 %
     - 0.006 %
     - +0.001 %
     - 0.313 V, 0.626 V
     - 59.1 deg, 0.43 MHz
     - 1.83 us
     - 7.30 uA, 16.21 uA
   * - ss_cold_low
     - 0.377 %
     - 0.042 %
     - -0.050 %
     - 0.291 V, 0.336 V
     - 61.5 deg, 0.39 MHz
     - 2.41 us
     - 7.06 uA, 15.80 uA
   * - ss_hot_low
     - 0.330 %
     - 0.015 %
     - -0.025 %
     - 0.288 V, 0.512 V
     - 62.1 deg, 0.33 MHz
     - 2.00 us
     - 7.19 uA, 16.01 uA
   * - ff_cold_high
     - 0.118 %
     - 0.002 %
     - +0.013 %
     - 0.337 V, 0.755 V
     - 56.1 deg, 0.56 MHz
     - 1.93 us
     - 7.37 uA, 16.34 uA
   * - ff_hot_high
     - 0.206 %
     - 0.034 %
     - +0.040 %
     - 0.332 V, 0.928 V
     - 56.6 deg, 0.45 MHz
     - 2.66 us
     - 7.43 uA, 16.49 uA

The rows bias_copy_error (at most 1%), bias_phase_margin (at least 45 degrees) and bias_startup (at most 5 us) hold at every corner. IRX is always the largest error, because its drain sits at the receiver diode's 0.43 to 0.54 V against 0.29 to 0.34 V on RD, and its output cascode at VSS leaves saturation at ff_hot_high. The cell draws 15.8 to 16.5 uA with IREF, within the energy table's 17 uA for IREF, its diode, the reference and its amplifier, and IRX adds about 3 uA for the receiver's tail bias, which the table does not list.

The lane is extracted with capacitance only. The same bench on the cell extracted with wiring resistance (``parasitics = "rc"`` in a scratch configuration, ``signoff sim``, same tree) moved no figure by more than 0.003 percentage points of copy error, 0.02 degrees of margin and 0.005 us of start-up, and took 228 s on two CPUs against 20 s.

``make crossings`` also runs the bias bench at the crossings of the ranges. At ss, -20 C, 1.08 V with low resistance and capacitance and at ff, 85 C, 1.08 V with high, and in a further ``signoff sim signoff/lane.toml bias --corner ss_cold_low --at vdd=1.03`` at the ripple's trough, the worst copy error was 0.377, 0.424 and 0.567 %, the phase margin 59.5, 59.5 and 60.8 degrees and the latest start-up 2.23, 2.03 and 2.61 us (commit 8ac394b).

Checks of the figures
---------------------

The copy error was compared by hand with the device currents of one run (the saved tt log ``tests/cases/bias/tt.log``, from ``signoff sim`` on the schematic). MSINK carried 2 times 1.48545 uA, or 2.97090 uA, against IREF/4 of 11.8799/4 = 2.969975 uA, which is +0.0311 % against 0.0311 % printed, and IRX gave -0.1278 % against 0.1278 %. The test ``bias/saved_log_scores_again`` holds both.

The phase margin was compared with a closed-loop step, 1 mV injected in series at the same break point, on the schematic of commit 8f40592 (a script run outside the repository; the test below repeats the tt point). The overshoot of RD follows the margin but lies well under what a two-pole loop with that margin would give.

.. list-table::
   :header-rows: 1

   * - corner
     - phase margin
     - overshoot of the step
     - two-pole prediction
   * - ss_hot_low
     - 58.8 deg
     - 2.2 %
     - 9.8 %
   * - tt
     - 56.6 deg
     - 4.8 %
     - 11.8 %
   * - ff_cold_high
     - 54.6 deg
     - 7.7 %
     - 13.7 %

RD first moves about 22% of the step the wrong way, and the loop phase falls from -117 to -150 degrees between 0.4 and 1 MHz while the gain slope flattens, which is the Miller capacitor's right-half-plane zero. The loop is therefore not a two-pole loop, and the comparison catches a swapped sense or a margin off by a factor of two but not a difference of a few degrees. The test ``bias/margin_against_a_closed_loop_step`` runs the step at tt and holds the overshoot under the two-pole prediction plus 3 points, with RD settling to -1 mV.
