Sense amplifiers
================

The lane decides each received level with three copies of ``toroid_sa``, a static native preamplifier followed by an isolated-pair latch (``toroid_sa_latch``). Two cells of the thesis are drawn beside it for the comparison rows: ``toroid_sa_isolated`` is the isolated differential pair of thesis section 4.3 (figure 4.4) and ``toroid_sa_conventional`` the clocked-tail amplifier of thesis section 4.2 (figure 4.2), both with the same native input pair of W 5 um and L 0.8 um, placed directly on the received node. All four are xschem sheets in ``cells/``. ``toroid_sa`` and the two thesis cells have the same eight ports, so every sense-amplifier bench runs on any of them.

Lane amplifier
--------------

The preamplifier is a resistively loaded differential pair. Its native pair (MPAP, MPAN) takes the received node on INP and a reference on INN, its tail MTAIL mirrors the lane's bias line NB, and two poly resistors load the drains XN and XP. The INP device pulls XN down, so XP - XN has the sign of INP - INN. The preamplifier runs continuously, and its outputs drive the latch, whose input pair is nfet_01v8_lvt because the outputs sit 0.1 to 0.35 V below VDD, where an lvt gate has ample drive.

.. list-table:: Preamplifier
   :header-rows: 1

   * - device
     - function
     - model
     - W (um)
     - L (um)
     - terminals
   * - MPAP, MPAN
     - input pair
     - nfet_03v3_nvt
     - 25
     - 0.8
     - drain XN, XP, gate INP, INN, source TAIL, body VSSA
   * - MTAIL
     - tail, mirrors NB
     - nfet_01v8_lvt
     - 8.8
     - 1
     - drain TAIL, gate NB, source and body VSSA
   * - RLP, RLN
     - loads, about 33 kOhm
     - res_xhigh_po_0p69
     - 0.69
     - 16
     - VDD to XN, XP, body VSSA
   * - XLATCH
     - latch
     - ``toroid_sa_latch``
     -
     -
     - INP XP, INN XN, CLK, OUTP, OUTN

``toroid_sa_latch`` has the topology of the thesis's isolated cell (``toroid_sa_isolated`` below) with its own sizes and no NB port.

.. list-table:: Latch
   :header-rows: 1

   * - device
     - function
     - model
     - W (um)
     - L (um)
   * - MINP, MINN
     - input pair
     - nfet_01v8_lvt
     - 2
     - 0.5
   * - MISOP, MISON
     - isolation
     - nfet_01v8_lvt
     - 1.5
     - 0.35
   * - MNLP, MNLN
     - latch NMOS
     - nfet_01v8_lvt
     - 6
     - 0.35
   * - MPLP, MPLN
     - latch PMOS
     - pfet_01v8_lvt
     - 6
     - 0.35
   * - MRSTP, MRSTN
     - reset
     - pfet_01v8_lvt
     - 1
     - 0.35
   * - MNOP, MNON
     - output inverter NMOS
     - nfet_01v8_lvt
     - 0.5
     - 0.35
   * - MPOP, MPON
     - output inverter PMOS
     - pfet_01v8_lvt
     - 1
     - 0.35

The NB line of the benches is an nfet_01v8_lvt diode of W 8 um and L 1 um on 12 uA, so MTAIL carries 12.1 to 12.5 uA and NB sits at 0.52 to 0.61 V. The bias cell ``toroid_bias`` sends IRX (IREF/4, 3 uA) to the receiver, whose NB diode is not drawn yet. That diode must work on IRX at this diode's current density, so that each tail carries 12 uA, because the tail's saturation margin rests on the diode's low overdrive. The same W 8 um, L 1 um diode on IRX would set about 3.3 uA in each tail (W 8.8 against 8 um, by the ratio).

.. list-table:: Preamplifier on the schematic, three threshold common modes
   :header-rows: 1

   * - corner
     - ``gain_saK``
     - ``tau_saK_ns``
     - ``cm_saK_v``
   * - tt
     - 5.06 to 5.22
     - 0.80 to 0.83
     - 0.88 to 0.89
   * - ss_cold_low
     - 5.50 to 5.77
     - 0.85 to 0.89
     - 0.72 to 0.73
   * - ss_hot_low
     - 4.65 to 4.89
     - 0.86 to 0.91
     - 0.71 to 0.72
   * - ff_cold_high
     - 5.28 to 5.38
     - 0.70 to 0.72
     - 1.05 to 1.06
   * - ff_hot_high
     - 4.32 to 4.40
     - 0.70 to 0.72
     - 1.04 to 1.05

``benches/preamp.tcl`` measures these figures (see Preamplifier bench below). They come from ``signoff sim signoff/lane.toml preamp`` on the tree of commit 25f426e. ``signoff run`` does not run that bench, because no row reads its figures. The time constant stays under 1 ns at every corner with the latch input in reset as the load, and the slowest is ss_hot_low.

Sizing
~~~~~~

The sizes started from review study K12 (design review, review runs after the first landing) and were set on this project's own benches. The figures of this section come from runs of the offset, decision and kickback benches on netlist variants written by hand in the working tree before commit 7a04409, with the stand-in receiver before its references were decoupled unless noted. The offset figures use 30 mismatch samples at tt with seeds 1 to 30 in the ``.option seed`` line, which are not the seeds of signoff's samples, so they differ from the rows below by up to 1 mV.

#. With the latch sizes of K12 (latch NMOS and PMOS W 3 um, L 0.7 um, isolation W 3 um) and loads of L 9.5 um, 19 of the 90 amplifier runs (three amplifiers, 30 samples) failed on a trial that had not decided 4 ns after the edge. The decision at 10 mV and at 0.1 mV of overdrive gave a regeneration time constant of 0.35 ns at tt, and at ss_cold_low no decision came within 6 ns at 0.1 mV. L 0.35 um brought it to 0.09 to 0.10 ns at tt and 0.25 to 0.31 ns at ss_cold_low. The latch devices were widened to W 6 um at that length to keep their area.
#. The latch alone, driven 0.7 V above the references through ideal sources, had 9.0 to 11.0 mV of offset sigma. Its lvt input pair (about 7.8 mV for the pair by the model's mismatch) dominates, so the latch's share at the amplifier input is its offset over the preamplifier's gain.
#. Loads of L 9.5 um gave a gain of 3.5 and 0.55 ns at tt. L 13 um gave 4.5 and 0.71 ns, with 2.8 to 4.1 mV of offset sigma. L 16 um gives 4.3 to 5.8 and at most 0.92 ns (ss_hot_low). Widening the loads to W 1.41 um changed the offset by less than 0.2 mV, so the resistors' mismatch is not the limit.
#. The latch's clock edge kicks XP and XN upward together (58 mV at ff_hot_high with isolation W 3 um), and the kick reaches the received node through the preamplifier. With XP and XN buffered by ideal sources the kickback fell to zero, and 1 pF on TAIL cut it by 30%, so about two thirds travels through the input pair's gate-drain capacitance and one third through its tail node. A narrower input pair (W 20 um) did not lower it. Isolation devices of W 3, 2, 1.5 and 1 um gave 11.3, 9.8, 8.8 and 7.3 mV at ff_hot_high, and W 1.5 um was kept as the narrowest that held the offset: it raised the sigma by up to 0.6 mV against W 3 um.
#. A wider latch input pair (W 2.5 um) with a native pair of W 28 um took the time constant to 1.02 ns at ss_hot_low and was dropped.
#. The tail started at W 2.2 um on an NB diode of W 2 um. With RX at L1 on sa1 its drain kept only 30 to 44 mV above its saturation voltage at the five corners, against the 50 mV that every mirror device must keep (design review L8). The NB diode was widened to W 8 um and the tail to W 8.8 um, which gave 105 to 134 mV in operating points at the five corners with the same current. The rows below were run with the wider tail, and the items above with the narrow one.
#. On the extracted cell the offset sigma is largest at ff_hot_high, where the preamplifier's gain is lowest (4.15, a harness run of the preamplifier bench on the extracted cell of commit 6f0670a) and the latch's devices reach the input least divided. Nominal runs of the offset bench with one device's gate moved by 10 mV through a series source, on the extracted cell of commit 908fb86, gave these moves of the trip there: 2.4 mV for a latch input device, 2.25 to 2.5 mV for an isolation device, 4.1 mV for a cross-coupled NMOS and 1.6 mV for a cross-coupled PMOS, against 2.0, 1.25, 2.25 and 0.5 mV at tt, and none for a reset device or the equaliser. Longer loads raise that gain but lower the latch's input common mode at the slow corners, where the decision is already slow (``decision_delay``), so the loads stay at L 16 um and the offset rows miss at the fast corners (Offset at every corner).

Three amplifiers draw 37.1 to 40.1 uA in reset and 50.6 to 66.7 uA averaged over a cycle, against the 40 uA that the energy table gives to the three preamplifiers (decision bench, ``supply_reset_ua`` and ``supply_cycle_ua``). The cycle average includes the latches' switching, which the table counts with the latches, decoder and flip-flops.

References
----------

The stand-in receiver (``benches/receiver.sp``) decouples each of its three references to VSSA with 42 native MOS units of W 100 um and L 0.8 um (gate on the reference, drain, source and body on VSSA), about 10 pF each. An AC run of one unit at 100 MHz, in a deck written for the sizing and not kept in the repository, gave 217 to 250 fF between 0.15 and 0.45 V at tt, ss_cold_low and ff_hot_high. In the review runs of the plan (design review K10), a step of the received node without such decoupling moved each reference through the reference-side gate of every preamplifier, and a reference on its replica diode took several nanoseconds to recover. With it, the references moved by at most 0.58 mV during the settling steps (ss_hot_low) and by at most 0.036 mV while the amplifiers clock. The decoupling is a design decision of the lane: the receiver and its replica array, when drawn, carry the same 10 pF per reference, about 3,400 um2 of native gate each.

The units are one instance with ``m=`` in the stand-in, which is a bench part. A drawn receiver repeats the unit.

Latches and thesis cells
------------------------

The three latched cells share their reset, latch and output devices in topology. ``toroid_sa_isolated`` and ``toroid_sa_conventional`` keep the plain sizes of the thesis cells and the native pair on the received node.

Operation
~~~~~~~~~

While CLK is low, the reset devices pull both latch nodes (LP and LN) to VDD, so both outputs are low. When CLK rises, the reset devices turn off and the input pair starts to discharge the latch through the latch NMOS (in ``toroid_sa``, the latch's own lvt pair driven by the preamplifier). The side whose input is higher draws more current, so its latch node falls first and the cross-coupled inverters complete the decision. OUTP is the inverted LP, so OUTP goes to VDD and OUTN stays at VSSA when INP is above INN, and the reverse when INP is below INN.

Each latch node drives an inverter of its own, so the latch sees the same load whatever is connected to the outputs. Every NMOS body is on VSSA and every PMOS body is on VDD.

Isolated differential pair
~~~~~~~~~~~~~~~~~~~~~~~~~~

In ``toroid_sa_isolated`` the input pair has no tail, and its sources are on VSSA. Two clocked isolation devices connect the pair drains (DP, DN) to the sources of the latch NMOS (SP, SN). In reset they are off, so the pair drains stay near VSSA while the latch sources float up to about a threshold below VDD. The pair drains therefore do not follow the large swing of the latch, and the energy of a cycle does not depend on the size of the pair (thesis equations 4.4 and 4.7).

.. list-table::
   :header-rows: 1

   * - device
     - function
     - model
     - W (um)
     - L (um)
     - drain
     - gate
     - source
   * - MINP, MINN
     - input pair
     - nfet_03v3_nvt
     - 5
     - 0.8
     - DP, DN
     - INP, INN
     - VSSA
   * - MISOP, MISON
     - isolation
     - nfet_01v8_lvt
     - 1.5
     - 0.35
     - SP, SN
     - CLK
     - DP, DN
   * - MNLP, MNLN
     - latch NMOS
     - nfet_01v8_lvt
     - 1
     - 0.35
     - LP, LN
     - LN, LP
     - SP, SN
   * - MPLP, MPLN
     - latch PMOS
     - pfet_01v8_lvt
     - 1
     - 0.35
     - LP, LN
     - LN, LP
     - VDD
   * - MRSTP, MRSTN
     - reset
     - pfet_01v8_lvt
     - 1
     - 0.35
     - LP, LN
     - CLK
     - VDD
   * - MNOP, MNON
     - output inverter NMOS
     - nfet_01v8_lvt
     - 0.5
     - 0.35
     - OUTP, OUTN
     - LP, LN
     - VSSA
   * - MPOP, MPON
     - output inverter PMOS
     - pfet_01v8_lvt
     - 1
     - 0.35
     - OUTP, OUTN
     - LP, LN
     - VDD

The input pair has 4 um2 of gate per device, and its L of 0.8 um lies inside the upper length bin of the native model. The other sizes are the plain sizes of the thesis cell and have not been tuned. In review runs a cell of this kind had 15.9 mV of offset sigma, and three of them kicked the received node by 13 to 42 mV (design review R1). It misses the offset and kickback rows (Results), which is why the lane's amplifier adds a preamplifier and resizes the latch.

Conventional amplifier
~~~~~~~~~~~~~~~~~~~~~~

``toroid_sa_conventional`` has the same input pair, latch, reset devices and output inverters. The pair drains connect straight to the latch NMOS sources (SP, SN), and a clocked tail device connects the pair sources (TAIL) to VSSA. In reset the tail is off, and the pair drains are charged with the latch sources to about a threshold below VDD. At the clock edge they swing with the latch, and this swing reaches the inputs through the gate-drain capacitance of the pair (thesis section 4.4.3).

.. list-table::
   :header-rows: 1

   * - device
     - function
     - model
     - W (um)
     - L (um)
     - drain
     - gate
     - source
   * - MINP, MINN
     - input pair
     - nfet_03v3_nvt
     - 5
     - 0.8
     - SP, SN
     - INP, INN
     - TAIL
   * - MTAIL
     - clocked tail
     - nfet_01v8_lvt
     - 3
     - 0.35
     - TAIL
     - CLK
     - VSSA

The latch, reset and output devices are those of the isolated cell. The tail is as wide as the two isolation devices together.

Ports
-----

The ports of ``toroid_sa``, ``toroid_sa_isolated`` and ``toroid_sa_conventional`` are listed in the order of the ``.subckt`` line and of the symbol pins. ``toroid_sa_latch`` has the same ports without NB and VSUB.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - INP
     - input
     - received node
   * - INN
     - input
     - reference
   * - CLK
     - input
     - reset while low, decision on the rising edge; the figures of this document were taken with CLK from an ideal source rising in 50 ps at the pins, and a slower or weaker shared drive moves the trip point and raises the offset sigma (Offset at every corner)
   * - OUTP
     - output
     - high when INP is above INN
   * - OUTN
     - output
     - high when INP is below INN
   * - NB
     - input
     - tail bias of the preamplifier of ``toroid_sa``, an lvt diode's gate; left open in the two thesis cells
   * - VDD
     - supply
     - 1.2 V supply, PMOS bodies
   * - VSSA
     - supply
     - receiver ground, NMOS bodies and input pair sources
   * - VSUB
     - supply
     - substrate ring outside the tub; reaches no device

Netlists
--------

The four sheets are generated by ``cells/sheets.py``, which places every device and label of each cell (``python3 cells/sheets.py cells toroid_sa toroid_sa_latch toroid_sa_isolated toroid_sa_conventional``), and are committed with it. The symbols are drawn by hand. A change is made in the script and the sheets are written again; the test ``cells/sheets_match_their_generator`` holds the committed sheets to the script's output. ``make lane`` netlists each schematic into ``build/spice/NAME.spice`` with xschem in batch mode:

.. code-block:: sh

   xschem -q -x -n -s --rcfile cells/xschemrc -o build/spice -N toroid_sa.spice cells/toroid_sa.sch

The netlist of ``toroid_sa`` holds the subcircuit ``toroid_sa_latch`` too, so it is made again when the latch's sheet or symbol changes.

``cells/xschemrc`` sets the symbol path to the cells folder, the PDK's xschem symbols and xschem's own device library, and writes the top level as a subcircuit. Because the rc file is given on the command line, xschem does not read one from HOME. It still writes ``~/.xschem``, and two calls of ``make -j2`` creating that folder at once once made one of them fail with no message, so ``make`` gives each call a HOME of its own under ``build/home``. The kit's device and resistor symbols add ``mult=`` and ``m=`` to every line, so every instance carries its own format attribute without them. xschem exits with a non-zero status on a dangling pin, which stops the build.

``tests/unit/test_cells.tcl`` checks that each netlist has its ports in order and exactly the devices, poly resistors and latch instance in the tables above, with no ``m=`` and no element other than a kit device or the latch. It also simulates each cell once at tt with INP 10 mV above INN and once with INP 10 mV below, with VDD of 1.2 V, NB on the benches' bias diode and CLK rising at 2 ns. The common mode is 0.3 V, and 1.0 V for ``toroid_sa_latch`` alone, whose inputs sit at the preamplifier's outputs. Both outputs must be below 0.3 V in reset, and at 4 ns the high output must be above 0.9 V and the low output below 0.3 V.

Layout
------

``layout/toroid_sa.tcl`` draws the three amplifiers from the library's own generators (``make lane`` runs it in Magic into ``build/gds/CELL.gds``). Every matched pair is a ``toroid::ccpair`` in two rows with one dummy at each row end, and the preamplifier's loads are a ``toroid::respair``, the two resistors split into two series segments of L 8 um each and placed D A B B A D. The isolation devices, the cross-coupled NMOS and the equaliser have a source of their own on each side, which the pair generator draws with ``sources split`` (ports DA GA SA DB GB SB B). ``layout/assemble.tcl`` places the parts in two rows: the preamplifier and the latch's input and isolation pairs face up, and the rest of the latch, flipped, faces down over them. Each part's port straps run on metal3 into a channel of metal2 tracks between the rows, one track per net at a pitch of 1.2 um, and the upper row slides along x until no strap from above passes within metal3 spacing of one from below. The whole sits in a deep n-well tub drawn by ``toroid::draw_rings``: a p+ ring on VSSA, an n-well ring with n+ taps on VDD and a p+ substrate ring outside it, labelled VSUB. The VSSA and VDD tracks are 0.9 um wide and run out to their rings at both ends of the channel.

.. list-table:: Parts of ``toroid_sa`` (W per segment, two rows, one dummy at each row end)
   :header-rows: 1

   * - part
     - devices
     - generator
     - segment
     - segments per device
   * - pre
     - MPAP, MPAN
     - ccpair, nfet_03v3_nvt
     - W 6.25, L 0.8 um
     - 4
   * - load
     - RLP, RLN
     - respair, res_xhigh_po_0p69
     - L 8 um
     - 2 in series
   * - tail
     - MTAIL
     - ccpair, nfet_01v8_lvt, both halves in parallel
     - W 2.2, L 1 um
     - 2 and 2
   * - input
     - MINP, MINN
     - ccpair, nfet_01v8_lvt
     - W 1, L 0.5 um
     - 2
   * - isolation
     - MISOP, MISON
     - ccpair, split sources
     - W 0.75, L 0.35 um
     - 2
   * - nlatch
     - MNLP, MNLN
     - ccpair, split sources
     - W 3, L 0.35 um
     - 2
   * - equaliser
     - MEQ, half from SP to SN and half from SN to SP
     - ccpair, pfet_01v8_lvt, split sources
     - W 0.42, L 0.35 um
     - 2 and 2
   * - platch
     - MPLP, MPLN
     - ccpair, pfet_01v8_lvt
     - W 3, L 0.35 um
     - 2
   * - reset
     - MRSTP, MRSTN
     - ccpair, pfet_01v8_lvt
     - W 0.5, L 0.35 um
     - 2
   * - pout, nout
     - MPOP, MPON and MNOP, MNON
     - ccpair
     - W 0.5, L 0.35 um
     - 2

The thesis cells use the same latch parts at their own sizes, a native pair of W 2.5 um segments and, in the conventional cell, a clocked tail of four W 0.75 um segments. The segment widths keep the native pair in the model bin of its schematic device (W above 4 um). The lvt segments of 0.5 to 3 um lie in other W bins than the schematic's single devices. Stripping every wiring capacitor from the extracted ``toroid_sa`` moved the decision at tt from 0.553 ns (schematic) to 0.592 ns, so the bins themselves cost about 7%. The output inverters' NMOS is W 1 um in the schematic, because W 0.5 um cannot be split into two segments.

The tracks run bottom up as INP INN NB TAIL XP DP SP VDD SN DN XN VSSA CLK, three empty track positions, then OUTP LP LN OUTN. The lower nets of the two halves mirror each other about VDD, and LP and LN lie next to the upper row, between OUTP and OUTN. INP and INN are the lowest tracks, on the preamplifier's pair alone at the left end, and CLK reaches only the isolation, equaliser and reset parts on the right. The halves' nets do not all have the same neighbours, so the extracted cell has a systematic offset (design review D2). CLK matters most, because its edge lands on the latch nodes just as they start to part. With CLK one track below OUTP, LP took 2.67 fF from CLK against 1.72 fF for LN, and the cell tripped at +1.7 to +1.8 mV at tt and +4.3 to +4.4 mV at ff_hot_high without mismatch. The three empty positions bring the two to 2.10 and 1.66 fF and the trips to the figures of the table below. XN still carries 5.5 fF more than XP, 3.6 fF of it to VSSA, beside whose track it runs, and this pulls the trip the other way. The first, single-row assembly put LN beside CLK, and its extracted ``toroid_sa`` decided every input 10 mV below its threshold the wrong way.

``make lane`` writes ``build/gds/CELL.parts`` beside each GDS, one part per line with its case, which the geometry check reads (``doc/checks.rst``). The three cells pass both DRC decks, LVS against the xschem netlists and extraction in ``signoff run signoff/lane.toml``.

The wiring is what limits the drawn amplifier. In the extracted ``toroid_sa`` each latch node LP and LN carries about 53 fF of wiring capacitance, against about 55 fF of device capacitance, and the outputs about 13 fF each. The straps and tracks of the five parts on LP and LN, each drawn with the pair generator's own routing, make most of it. Runs of the decision bench at tt on the netlist extracted from an earlier two-row assembly (before the equaliser, with 62 fF on LP and LN), with the wiring capacitors of one group of nets kept and every other removed, gave these delays (0.592 ns with none kept, 2.208 ns with all): LP and LN 1.889 ns, OUTP and OUTN 1.055 ns, SP, SN, DP and DN 0.775 ns, CLK 0.706 ns, XP, XN and TAIL 0.651 ns. A latch drawn as one array, with the cross-coupled, reset and output devices sharing diffusion and short local wiring, is needed to meet the decision row.

Parasitics
~~~~~~~~~~

The lane signs off with wiring capacitance only (``parasitics = "c"``). With resistance the extracted ``toroid_sa`` holds about 9,000 resistors, 8,028 of them on VSSA in the tap rings, and one corner of the kickback bench took 14 minutes on one CPU against 37 s with capacitance. The comparison of the two at tt and ss_hot_low is in ``doc/ci_time.rst``.

Offset bench
------------

``benches/offset.tcl`` finds the trip point of three amplifiers, the differential input INP - INN at which the decision changes, and prints it in mV with its sign as ``sa1_mv``, ``sa2_mv`` and ``sa3_mv``. Amplifier k has its inputs split evenly about a buffered copy of reference k of the stand-in receiver (``benches/receiver.sp``), taken from the operating point of the same ngspice run, so the common mode follows the corner and the sample's mismatch in the replica diodes. Each amplifier has its own NB diode and its own mismatch, as the three amplifiers of the lane have.

Each trial is one transient that starts from a DC operating point with CLK low, so the latch is fully reset and keeps no memory of earlier trials (design review K9); the memory bench measures that memory on its own. CLK rises at 0.2 ns, and OUTP - OUTN is read at the end of the run, 4.8 ns after the edge, just inside the 5 ns high phase of the lane's clock. The three amplifiers take their own probes in the same transient.

CLK rises at the pins of the three amplifiers with an ideal 50 ps edge. With ``--clock driver`` it comes instead from one driver shared by the three, two lvt inverters (NMOS and PMOS W 2 and 4 um, then 8 and 16 um, L 0.35 um) on an ideal 100 ps edge that starts at the same 0.2 ns. The read time is still counted from that start, so the driver's delay comes out of the 4.8 ns.

The search runs in a loop of the control section, because a run keeps its mismatch sample only within one ngspice process. It is one bisection of plus or minus 32 mV that starts at 0 mV and halves the bracket 8 times, to 0.25 mV, and the trip point is the middle of the final bracket. The range ends are never probed. The outermost probes are therefore plus and minus 31.75 mV, and a trip beyond them shows only as every probe deciding the same way.

The extracted amplifier regenerates slowly near its trip. 1 mV from it, OUTP - OUTN is only about 0.2 V 4 ns after the edge at tt. A trial read short of half the supply is therefore taken by its sign, and a trial whose outputs are still within 1 mV of each other is taken to lie on the trip, which its probe then gives (the mean of such probes when there are several). Because regeneration grows the split in proportion to the input's distance from the trip, such a probe lies within about 0.005 mV of it. A trial more than 10 mV from the trip, the overdrive of the decision row, must still decide beyond half the supply (design review D6).

.. list-table::
   :header-rows: 1

   * - setting
     - value
   * - search range
     - plus or minus 32 mV, outermost probes at plus or minus 31.75 mV
   * - final bracket
     - 0.25 mV or less
   * - trials in a run
     - 8, each on all three amplifiers
   * - integration
     - gear, maximum step 20 ps
   * - clock edge
     - 50 ps, shared with the decision and kickback benches, or 100 ps ahead of the driver with ``--clock driver``
   * - read time
     - 4.8 ns after the clock edge
   * - sign floor
     - 1 mV of OUTP - OUTN

The scorer rebuilds the bracket from the decisions printed in the log rather than trusting the loop. An amplifier gets no figure, and the run fails, when a trial ended before the read time or gave outputs beyond the supply, when every probe decided the same way (the trip lies beyond the outermost probe on that side), when the decisions are not monotonic in the input, when a trial on the trip lies outside the bracket of the decided ones, when two trials on the trip lie more than 0.25 mV apart, when a trial more than 10 mV from the trip did not decide, or when the bracket is wider than 0.25 mV. The rule for two trials on the trip fails an amplifier whose outputs never part, which would otherwise put every probe on the trip and print their mean. A marked line that cannot be read voids the whole log. ``--log FILE`` scores a saved log again, including one of the earlier search described below, and ``--max-step SECONDS`` runs with another step.

Until commit 9cccf7f the bench made two searches of 16 trials each, from +-250 mV to 0.05 mV at a 2.5 ps step, and took the mean. They were replaced by one search of 12 trials at a 10 ps step, which probed +64 mV and -64 mV first (both had to decide beyond half the supply) and then bisected 10 times to 0.125 mV. On the same 30 schematic samples at tt that search moved no trip by more than 0.069 mV, sigma by at most 0.009 mV and the mean by at most 0.009 mV, and it took 2.7 s of CPU a sample against 25.6 s. Against 2.5 ps, steps of 5, 10 and 20 ps moved the trips of six samples by at most 0.008, 0.023 and 0.078 mV. These runs are in the work folders of the change and are not repeated by ``make test``. The sign floor and the trial on the trip were added when the amplifier was extracted, and the 4 ns read then failed samples whose probes landed within about 1 mV of the trip. The test ``offset/slow_and_undecided_trials`` holds the rule on both sides of the floor.

The present search of 8 trials at a 20 ps step replaced the search of 12 trials so that the offset rows can run at all five corners of the lane. The narrowed-pair fault tripped at up to 18.3 mV on the schematic over 30 samples, so the outermost probes hold it 1.7 times over. A run of the old and new bench on samples 1 to 6 at tt and ff_hot_high of the extracted amplifier gave the figures below, each sample run twice with the same trips. Of the 36 trips, 34 moved by 0.0625 mV, the distance from the middle of a 0.125 mV bracket to the middle of the 0.25 mV bracket that contains it. The other two moved by 0.1875 mV because a probe that both searches made decided the other way at 20 ps (tt sample 4, sa2 at -2.25 mV, and ff_hot_high sample 1, sa3 at 6.25 mV). The CPU time is the mean of 12 runs of each bench, run on a machine that was busy with other simulations, and single samples varied from 31 to 55 s with the old bench and from 13 to 24 s with the new one. Both benches of that comparison read the trials 4 ns after the edge. The same comparison at ss_hot_low failed 3 of the 18 amplifiers with both benches, each on a probe 11 to 15 mV from its trip that had not decided by then, because the extracted latch takes about 4.2 ns to decide 10 mV there (``decision_delay``). The read was therefore moved to 4.8 ns, which costs a fifth more simulated time, and with it every search of 30 samples at ss_hot_low completed.

.. list-table::
   :header-rows: 1

   * - corner
     - largest move of a trip
     - mean move, new less old
     - CPU a sample, old bench
     - CPU a sample, new bench
   * - tt
     - 0.1875 mV
     - -0.007 mV
     - 38.6 s
     - 18.0 s
   * - ff_hot_high
     - 0.1875 mV
     - -0.021 mV
     - 46.0 s
     - 19.5 s

The test ``offset/known_shift_moves_the_trip`` checks the figure against a known offset. It wraps the cell with a source in series with INP, which lowers the input device's gate, and so shifts its threshold as seen from the input, by exactly the source voltage, and requires a move of 10 mV within 0.5 mV.

Kickback and decision benches
-----------------------------

``benches/kickback.tcl`` and ``benches/decision.tcl`` are command benches of ``signoff/lane.toml`` that share ``benches/sense.tcl`` with the offset bench. Each writes its own ngspice deck around the amplifier in ``$SIGNOFF_NETLIST``, which must define exactly one subcircuit with the eight ports above. The amplifier is taken from that netlist, because signoff passes the bench's cell (``-D sa=toroid_sa_isolated`` or ``-D sa=toroid_sa_conventional`` selects a thesis cell) but not the entries of ``[vars]``. Every deck includes ``$SIGNOFF_HEADER`` for the models, temperature and seed, and the stand-in receiver ``benches/receiver.sp`` with the extracted wire ``build/extracted/shield_m3_lane.spice``. It runs with gear integration and a maximum step of 5 ps, on one ngspice thread. Clocks, supplies and inputs are ideal sources. NB is held by an nfet_01v8_lvt diode of W 2 um and L 1 um on an ideal 12 uA, so the bias line of the lane's amplifier is never a current into an open node.

The deck prints its waveforms as tables in the ngspice log, and the Tcl scorer reads them and prints the figures as ``name = value``. Any unreadable row, missing column or table, or run that ends before its stop time fails the bench with no figure. A saved log is scored again with ``--log FILE``, and ``--max-step SECONDS`` sets another maximum step.

Kickback
~~~~~~~~

Four copies of the stand-in receiver are placed, one at each level, and each carries three amplifiers with INP on RX and INN on REF1, REF2 and REF3. A zero-volt source in series with each INP measures the current of the input gates. One clock drives all twelve amplifiers at 100 MHz with 50 ps edges. It is low for the first 2 ns, so the run starts from an operating point with every amplifier in reset, and it covers two cycles (22 ns).

The settled value of RX is taken at the last time point before CLK leaves ground, and RX must stay within 0.1 mV of it over the nanosecond before. The excursion is the largest difference from that value over the rest of the run, so the kicks of both rising and both falling edges count. After each rising edge every amplifier must have reset (its outputs less than half the supply apart) and must reach half the supply either way before CLK falls, or the bench fails. A decision that goes the wrong way is counted and named, not failed, because the kick itself can cause it and the figure must still be printed.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - ``peak_mv``
     - largest excursion of RX over the four levels, in magnitude
   * - ``peak_lN_mv``
     - the same at level N
   * - ``rx_refK_lN_mv``
     - RX minus REFK at level N when the outputs of amplifier K first differ by half the supply after the first rising edge
   * - ``wrong_decisions``
     - decisions of every amplifier, level and edge that reached half the supply with the wrong sign

The log notes for each level the settled value, the time and sign of the excursion and how far the references move. The references of the stand-in receiver are decoupled (References), and with ``toroid_sa`` they moved by at most 0.036 mV while the amplifiers clocked, so ``rx_refK_lN_mv`` differs from the settled difference by about the excursion of RX alone. Before the decoupling they moved by about 73 mV with the isolated cell and by about 230 mV with the conventional one at tt.

Decision
~~~~~~~~

Six amplifiers are placed, one for each threshold and sign. INN of each follows REFK of a stand-in receiver in the same deck through a behavioural source, and INP follows REFK plus or minus 10 mV, so the common mode is that of the threshold at the corner and nothing loads the references. CLK is low at the start, so every amplifier starts from a full reset, and it rises once at 1 ns. The run ends 6 ns later.

The delay runs from CLK crossing half the supply to the time when OUTP minus OUTN first reaches plus half the supply (INP above) or minus half the supply (INP below). An amplifier whose outputs reach half the supply the wrong way first, never reach it, or are not reset at the edge fails the bench with no figure (design review S3).

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - ``delay_ns``
     - slowest of the six delays
   * - ``delay_saK_above_ns``
     - delay with INP 10 mV above REFK
   * - ``delay_saK_below_ns``
     - delay with INP 10 mV below REFK

Settling steps
~~~~~~~~~~~~~~

The settling steps run as their own bench, ``settle`` in ``signoff/lane.toml``, which is ``benches/decision.tcl`` whole. No row reads it, so ``signoff run`` skips it and ``signoff sim signoff/lane.toml settle`` runs it. The bench ``decision`` runs the same script with ``--without-settle``, which prints the delays alone, because on the extracted amplifier the settling deck took nine tenths of the bench's time. After the delay run the whole script runs a second deck. Four stand-in receivers each change their level once, from L4 to L1 or from L1 to L4, 8.8 ns or 7.5 ns before the sampling edge, as a transmitter launching 1.2 ns or 2.5 ns after the previous rising edge would (architecture, Settling). The wire current moves over 100 ps. Two more receivers are held at L1 and L4. Each receiver carries three amplifiers with INP on RX and INN on its own references, and the amplifiers have a supply of their own, apart from the NB diodes. CLK is a 100 MHz clock whose rising edges fall at 1 ns and 11 ns, so the amplifiers decide and reset once before the step, as in the lane, and the sampling edge is the second.

The residual is taken on the amplifier next to the new level (sa1 at L1, sa3 at L4), at the instant CLK starts its second rise. It is the difference of XP - XN between the stepped receiver and the held one, divided by the preamplifier's small-signal gain from INP to XP - XN, which ngspice's ``tf`` gives at the held receiver's operating point with CLK low. A positive residual lies toward the old level. For a cell without a preamplifier the residual is RX less the reference, with a gain of 1. The half step is the held receiver's RX less that reference. Every amplifier on a stepped receiver must decide after the sampling edge, and a decision the wrong way is named and counted.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - ``settle_lA_lB_8p8_residual_mv``, ``settle_lA_lB_7p5_residual_mv``
     - residual at the amplifier input after a step from LA to LB launched 8.8 or 7.5 ns before the sampling edge
   * - ``settle_lA_lB_8p8_half_step_mv``
     - distance of the settled level LB from the nearest threshold
   * - ``settle_lA_lB_8p8_right``
     - 1 when all three amplifiers decided the right way, else 0
   * - ``settle_refK_excursion_mv``
     - largest move of reference K on any stepped receiver between the step and the sampling instant
   * - ``supply_reset_ua``, ``supply_cycle_ua``
     - supply current of three amplifiers in reset, and averaged over the cycle before the sampling edge

The launch delay that the decision allows is the slowest decision plus the wire's delay to the latch inputs, with margin. On the schematic, with the equaliser, the slowest decision of ``toroid_sa`` is 1.223 ns (ss_cold_low), so the launch delay of 1.2 ns that leaves 8.8 ns of settling no longer clears it, and after extraction the slowest decision is 4.15 ns (ss_hot_low, CI run of commit 6f0670a). The launch delay therefore waits on the drawn latch (design review D10). The decision slows quickly below the corner's supply (design review L1), so the delay chain must be sized at the ripple's trough, and the delay chain of the transmitter, when drawn, must give at least the slowest decision at ss_cold_low and track it at the other corners.

Memory bench
~~~~~~~~~~~~

``benches/memory.tcl`` measures the latch's memory of its last decision (design review L2), the figure of the stretch row ``sa_memory``. It places the offset bench's three amplifiers twice in one deck. On the lane's 100 MHz clock each set first decides a full-scale input of +250 mV or -250 mV, then the input moves to the probe 7.5 ns before the second rising edge, and OUTP - OUTN is read 6 ns after that edge. A bisection over plus or minus 64 mV in 9 steps (0.25 mV), with trials at a maximum step of 20 ps, finds the trip after a positive and after a negative decision, with the offset bench's sign floor. Every trial must show the right full-scale decision and a reset at the second edge. The bench prints each amplifier's two trips, their signed difference as ``saK_shift_signed_mv`` and its magnitude as ``shift_mv``.

On the schematic without the equaliser the shift was 1.31 mV at tt, 0.56 at ss_cold_low, 1.06 at ss_hot_low, 1.31 at ff_cold_high and 2.44 mV at ff_hot_high, the same for all three amplifiers. SP and SN were still about 4 mV apart at the end of the 5 ns reset, and the latch leaned against its last decision. A pfet_01v8_lvt MEQ between SP and SN with its gate on CLK, on while CLK is low, cut the shift to 0.06 mV at four corners and 0.19 mV at ss_cold_low with W 2 um, and to 0.31 mV at ss_cold_low with W 0.84 um, where SP and SN sit near 0.55 V and the PMOS is barely on. On the schematic it added 19 to 44 ps to the decision at ss_cold_low (1.185 ns before, 1.205 and 1.230 ns after), moved kickback by at most 0.12 mV and left the offset unchanged within the bench's resolution against a control whose MEQ is always off. It is kept at W 1.68 um, four 0.42 um segments in the drawn pair. These runs were made with ``signoff sim --schematic`` on copies of the tree and are not repeated by ``make test``.

The independent check ``memory/decisions_flip_at_the_trip`` runs a hand-written two-cycle deck (``tests/cases/memory/flip.sp``) on the latch without MEQ, whose shift is large enough to test, at 0.8 and 0.5 mV after a positive decision and at -0.5 and -0.8 mV after a negative one. The decisions flip between the pairs, where the bench put the trips (+0.66 and -0.66 mV), so a factor of 2 or a swapped sign fails it.

The search of 9 trials at 20 ps replaced one of 11 trials at 10 ps to bring the bench within its share of the CI run. The bench of commit 908fb86 and the present one were run on the extracted amplifier without mismatch, with the figures below. The two searches probe the same inputs in their first 9 trials, and every such trial decided the same way in both at tt and ff_hot_high. At ss_cold_low three probes within 0.13 mV of a trip decided the other way. The step alone, tried with the old search and ``--max-step 2e-11``, moved trips by up to 0.125 mV at ss_cold_low and 0.0625 mV at ff_hot_high and left tt unchanged. At ss_cold_low it made the shift of every amplifier 0.1875 mV smaller. The CPU time was measured while other simulations shared the machine, and each trial took 844 time points against 1,655 before. These runs are not repeated by ``make test``.

.. list-table::
   :header-rows: 1

   * - corner
     - ``shift_mv`` of sa1, sa2, sa3, 11 trials at 10 ps
     - ``shift_mv`` of sa1, sa2, sa3, 9 trials at 20 ps
     - largest move of a trip
     - largest move of a signed shift
     - CPU, old bench
     - CPU, present bench
   * - tt
     - 7.1875, 6.9375, 6.6875
     - 7.2500, 6.7500, 6.7500
     - 0.0938 mV
     - 0.1875 mV
     - 284 s
     - 137 s
   * - ss_cold_low
     - 55.8125, 56.1875, 56.6875
     - 55.5000, 56.0000, 56.5000
     - 0.2188 mV
     - 0.3125 mV
     - 278 s
     - 136 s
   * - ff_hot_high
     - 12.8125, 12.6250, 12.4375
     - 12.7500, 12.7500, 12.5000
     - 0.0938 mV
     - 0.1250 mV
     - 311 s
     - 137 s

Preamplifier bench
~~~~~~~~~~~~~~~~~~

``benches/preamp.tcl`` is a bench of ``signoff/lane.toml`` on ``toroid_sa`` that ``signoff sim`` runs and ``signoff run`` skips, because no row reads it. It places three amplifiers with their inputs split evenly about the three references and CLK held low, so the latch in reset loads the preamplifier. From an operating point it prints the output common mode (``cm_saK_v``), and from an AC sweep of 1 MHz to 100 GHz the differential gain at 1 MHz (``gain_saK``) and the time constant of the -3 dB frequency (``tau_saK_ns``), with ``gain_min`` and ``tau_max_ns`` over the three. It refuses a cell without the nets XP and XN. The test ``preamp/behavioural_pole_matches_hand_calculation`` runs the bench on a behavioural preamplifier of gain 5 with 10 kOhm and 50 fF on each output, and the bench gives 5.000 and 0.500 ns, as by hand.

Comparison bench
~~~~~~~~~~~~~~~~

``benches/compare.tcl`` places three amplifiers of ``toroid_sa_isolated`` and three of ``toroid_sa_conventional`` on their own stand-in receivers at each level in one run, with the clock and scoring of the kickback bench. It prints the largest kick of each cell and their ratio (``kickback_ratio``), and the energy per decision of each cell and their ratio (``energy_ratio``). The energy is taken from a supply that feeds the amplifiers alone, not the NB bias diodes, over one clock period that starts 1 ns before the second rising edge, and is divided by the three decisions of each level and averaged over the four levels. In ``signoff run`` the bench names both thesis cells, so signoff passes both extracted netlists in one file, and the bench takes both from it. Given a netlist with the isolated cell alone, it reads the conventional cell's schematic from ``build/spice/toroid_sa_conventional.spice``, prints which, and fails when that file is missing. Both cells have the native pair of W 5 um and L 0.8 um, as the thesis compares them.

The test ``compare/energy_matches_a_separate_meas`` integrates the supply current with ngspice's own ``meas`` in a separate deck over the same window, which gave 25.78 fJ against the bench's 25.80 fJ for the isolated cell and 39.09 against 39.10 fJ for the conventional one at tt. The test ``compare/switched_capacitor_costs_c_vdd_squared`` runs the bench on two behavioural cells that empty 50 fF and 100 fF at each rising edge, which gave 71.81 and 143.80 fJ against 72 and 144 fJ for C VDD squared at 1.2 V.

Checks of the figures
~~~~~~~~~~~~~~~~~~~~~

``tests/unit/test_kickback.tcl`` and ``tests/unit/test_decision.tcl`` score made-up logs with a case just past each limit of the scorers, the worst level and the slowest case in more than one order, and garbled, cut and missing output. They also run both benches on the behavioural amplifiers in ``tests/cases/sense`` (one that takes no input charge, one that decides the wrong way and one whose outputs stop at 0.49 VDD) and on ``toroid_sa_isolated`` at tt. The settling part is scored on made-up logs whose residuals, half steps, references and supply current are known (``settle/residual_half_step_and_current_by_hand``: 10 mV at the latch over a gain of 5 gives 2 mV), with the largest reference move in both orders, a wrong decision, and a missing gain, a gain below 1, a missing current, one clock edge and an undecided amplifier, each of which fails. The test ``settle/lane_amplifier_gain_matches_a_dc_shift`` runs the bench on ``toroid_sa`` at tt and compares the gain of the level 1 amplifier (4.838) with the move of XP - XN for a 1 mV shift of its input in a separate operating point (4.838), and requires the residual at 7.5 ns to exceed the one at 8.8 ns.

In the test ``kickback/halved_step_moves_peak_under_1mv``, halving the maximum step to 2.5 ps moved ``peak_mv`` of the isolated cell at tt from 36.8349 to 36.8346 mV, and no level by more than 0.08 mV. The test allows 1 mV (design review R11).

The kickback figure is checked against the charge that reaches RX, in the test ``kickback/peak_matches_charge_over_capacitance``, whose run gave the figures of this paragraph. At tt the isolated cell's worst level is L1, with an excursion of +36.83 mV at 2.07 ns, 48 ps after CLK crosses half the supply. From 0.5 ns before that edge to the peak, the three input gates put 2.133 fC into RX, and the diode array carried away 0.171 fC, its small-signal conductance (122 uS) times the integrated excursion. An AC run of the receiver alone at 100 MHz gives RX 53.14 fF, of which 50.35 fF are the wire's capacitors in the extracted netlist. The charge over the capacitance is +36.93 mV, 0.3% above the bench's figure, and the test allows 10%. The same sum for the conventional cell, whose excursions of 85 to 122 mV take the diode far from its small-signal conductance, is 4 to 27% short, so that cell is not checked this way.

The delay figure is checked by a second simulation, in the test ``decision/latch_delay_matches_a_separate_meas``, whose run gave these figures. The slowest case of the isolated cell at tt (``delay_sa3_above_ns``, 0.4231 ns) was run again in a separate deck with a maximum step of 2 ps and timed by ngspice's own ``meas`` between the two crossings, which gave 0.4236 ns. The test allows 2% or 10 ps, whichever is larger. A behavioural amplifier whose outputs follow the clock through one pole of 0.5 ns gives 0.3468 ns both in the bench and by hand, where a 50 ps ramp into that pole reaches half its step 0.3468 ns after the ramp's middle.

Results
-------

Offset at every corner
~~~~~~~~~~~~~~~~~~~~~~

The lane table gives the offset rows no corner, so they hold at every corner. The locked rows run their 30 samples at tt, the rows ``offset_saK_corners`` and ``offset_band_saK_corners`` of ``signoff/lane.toml`` run the same seeds at the other four corners, and ``offset_saK_driven`` and ``offset_band_saK_driven`` run them at ff_hot_high with CLK from the driver that the three amplifiers share (``--clock driver``, Offset bench). The figures below come from ``benches/offset.tcl`` run with the sign-off's seeds and corner headers on the netlist that ``signoff extract signoff/lane.toml toroid_sa`` gave for the layout of this change. ``signoff run signoff/lane.toml`` in the CI run of commit 6f0670a printed the same figures for every row. The last column is the trip of all three amplifiers without mismatch.

.. list-table:: Offset over 30 samples, mean / sigma (mV)
   :header-rows: 1

   * - corner
     - CLK
     - sa1
     - sa2
     - sa3
     - largest band edge
     - without mismatch
   * - tt
     - ideal
     - 0.19 / 3.83
     - 1.01 / 3.62
     - -0.12 / 2.79
     - 11.87
     - +0.125
   * - ss_cold_low
     - ideal
     - -0.30 / 3.22
     - 0.48 / 3.20
     - -0.18 / 2.64
     - 10.09
     - -0.125 to -0.25
   * - ss_hot_low
     - ideal
     - -0.30 / 3.40
     - 0.54 / 3.37
     - -0.30 / 2.70
     - 10.64
     - -0.25 to -0.375
   * - ff_cold_high
     - ideal
     - 1.09 / 4.70
     - 1.85 / 4.37
     - 0.48 / 3.62
     - 15.18
     - +0.875
   * - ff_hot_high
     - ideal
     - 1.09 / 5.17
     - 2.05 / 4.93
     - 0.53 / 4.05
     - 16.84
     - +0.875
   * - ff_hot_high
     - shared driver
     - 0.95 / 5.96
     - 3.07 / 4.76
     - 1.10 / 5.87
     - 18.82
     -

The rows miss at the fast corners. At ff_hot_high sa1's sigma is 5.17 mV against 5 mV, and the bands of sa1 and sa2 reach 16.59 and 16.84 mV against 15 mV; at ff_cold_high sa1's band reaches 15.18 mV. The latch's devices set most of the sigma there (Sizing). The systematic part, the trip without mismatch, is under 1 mV at every corner.

These offsets hold with CLK from a stiff source rising in 50 ps at the pins of each amplifier, the clock of every sense-amplifier bench. From the shared driver (two lvt inverters of NMOS and PMOS W 2 and 4 um, then 8 and 16 um, from an ideal 100 ps edge) the sigma at ff_hot_high rises to 5.96 mV. The same runs at the other corners, made once outside CI with the same seeds, gave 4.35, 3.35 and 4.13 mV at tt and 5.53, 4.27 and 5.32 mV at ff_cold_high. At ss_cold_low and ss_hot_low 8 and 9 of the 30 samples failed, each on a probe 10 to 11 mV from its trip that had not decided when it was read, because the driver's delay comes out of the 4.8 ns. A driver of W 6 and 12 um, then 24 and 48 um, gave 5.52, 6.06 and 5.34 mV on an earlier layout of the same cell, and two inverters inside each amplifier between its CLK pin and the latch (W 1 and 2 um, then 2 and 4 um, or W 4 and 8 um, then 8 and 16 um) did not bring it back either. With the shared driver a 10 mV shift of one isolation device's threshold moved the trip by 3.25 mV against 2.25 mV with the stiff source (nominal runs on an extracted layout with two empty track positions, a step before this one), because that threshold sets when its side of the latch starts to discharge. The lane's clock distribution has to be checked against these rows once it is drawn.

Schematic against extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The extracted figures come from ``signoff run signoff/lane.toml`` in ``.ci/run`` on a fresh clone of commit b5740f5 (wiring capacitance, two pinned CPUs), and the schematic figures from ``signoff sim signoff/lane.toml offset decision kickback compare memory --schematic`` on the tree of commit 7c7b4d2, which has the same sheets. Offset rows are at tt over 30 samples; the worst corner is the row's worst.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - schematic, tt
     - extracted, tt
     - schematic, worst
     - extracted, worst
   * - offset_sa1, sa2, sa3 (mV sigma)
     - 5
     - 4.01, 3.19, 2.15
     - 3.59, 3.93, 2.97
     -
     -
   * - offset bands (mV)
     - within 15
     - -12.13 to 11.94
     - -10.05 to 13.52
     -
     -
   * - kickback (mV)
     - 10
     - 4.67
     - 6.55
     - 6.77 (ff_hot_high)
     - 8.32 (ff_hot_high)
   * - decision_delay (ns)
     - 1.5
     - 0.564
     - 2.194
     - 1.223 (ss_cold_low)
     - 4.193 (ss_hot_low)
   * - kickback_vs_conventional
     - stretch
     - 0.317
     - 0.404
     - 0.403 (ff_cold_high)
     - 0.539 (ff_cold_high)
   * - energy_vs_conventional
     - stretch
     - 0.696
     - 1.012
     - 0.821 (ff_hot_high)
     - 1.091 (ff_hot_high)
   * - sa_memory (mV)
     - stretch
     - 0.06
     - 7.19
     - 0.19 (ss_cold_low)
     - 65.1 (ss_hot_low)

Every offset row and the kickback row hold after extraction, and the decision row does not. The figures that moved by more than 10% have these reasons:

* The decision is four times slower because of the wiring on LP, LN and the outputs (Layout, design review D10).
* The kickback rose by 1.5 to 2.7 mV because the extracted received node carries the pair's strap coupling and 12.5 fF of INP wiring per amplifier (design review D5), and the preamplifier is slower (D1). With wiring resistance it reaches 11.07 mV at tt (``doc/ci_time.rst``, design review D9).
* The offset sigma of sa2 and sa3 rose by 23 and 38% and that of sa1 fell by 11%. The extracted cell has a systematic offset of about +1.6 mV (D2), and the segments, whose narrow-width currents differ from the schematic's single devices (D4), carry mismatch of their own. The bands stay within 13.52 mV.
* The comparison ratios rose because the thesis cells' latches gained the same kind of wiring; the conventional cell now comes extracted too, where before this change its schematic was compared with the extracted isolated cell.
* The memory rose from the floor of the bench to 7 mV at tt and 56 to 65 mV at the slow corners, because the slow decision and the slowed preamplifier leave the latch and XP, XN far from rest after 5 ns of reset (D1, D11).

The drawn ``toroid_sa`` measures 7,379 um2 (in ``signoff run``, ``toroid_sa.area_um2``), the thesis cells 4,856 um2 (isolated) and 4,761 um2 (conventional). Three lane amplifiers take 22,138 um2. The thesis's whole receiver with the isolated-pair amplifier, in its 0.35 um process, measures 160 um by 155 um, or 24,800 um2 (thesis chapter 8, the test chips).

Lane amplifier
~~~~~~~~~~~~~~

The figures of ``toroid_sa`` come from ``signoff run signoff/lane.toml`` on the tree of commit 25f426e, on the schematic. The offset rows hold at tt with 30 mismatch samples, the others at the five corners of the lane table. Every binding row of the amplifier was met on the schematic. These are the schematic figures of that commit, before the equaliser; the rows now hold the drawn amplifier (Schematic against extraction, above).

.. list-table:: Offset at tt, 30 samples (mV)
   :header-rows: 1

   * - amplifier
     - mean
     - sigma
     - mean less and plus three sigma
   * - sa1
     - -0.17
     - 3.89
     - -11.85 to 11.51
   * - sa2
     - 0.60
     - 3.14
     - -8.81 to 10.02
   * - sa3
     - 0.66
     - 3.80
     - -10.76 to 12.07

.. list-table:: Kickback, decision and supply current at each corner
   :header-rows: 1

   * - corner
     - ``peak_mv``
     - ``delay_ns``
     - ``supply_reset_ua``
     - ``supply_cycle_ua``
   * - tt
     - 4.62
     - 0.484
     - 37.7
     - 55.4
   * - ss_cold_low
     - 3.00
     - 1.075
     - 37.1
     - 50.6
   * - ss_hot_low
     - 3.96
     - 0.944
     - 38.3
     - 53.7
   * - ff_cold_high
     - 5.91
     - 0.332
     - 37.1
     - 57.7
   * - ff_hot_high
     - 6.67
     - 0.488
     - 40.1
     - 66.7

The limits are 10 mV of kickback and 1.5 ns of decision. No amplifier decided the wrong way in the kickback runs. The largest kick is at ff_hot_high.

.. list-table:: Settling residual at the amplifier input against the half step (mV)
   :header-rows: 1

   * - corner
     - L4 to L1, 8.8 ns
     - L4 to L1, 7.5 ns
     - L1 to L4, 8.8 ns
     - L1 to L4, 7.5 ns
     - largest reference move
   * - tt
     - 2.06 of 44.2
     - 3.91 of 44.2
     - 0.58 of 27.7
     - 1.04 of 27.7
     - 0.48
   * - ss_cold_low
     - 2.09 of 41.3
     - 3.95 of 41.3
     - 0.85 of 26.3
     - 1.48 of 26.3
     - 0.48
   * - ss_hot_low
     - 4.12 of 53.2
     - 7.95 of 53.2
     - 2.27 of 33.9
     - 3.77 of 33.9
     - 0.58
   * - ff_cold_high
     - 0.99 of 36.9
     - 1.84 of 36.9
     - 0.34 of 22.9
     - 0.47 of 22.9
     - 0.41
   * - ff_hot_high
     - 1.48 of 43.7
     - 2.84 of 43.7
     - 0.40 of 29.1
     - 0.67 of 29.1
     - 0.46

Every amplifier decided the right way after every step. The worst residual with the 8.8 ns window is 4.12 mV at ss_hot_low, against the target of 3 mV in the settling budget and a half step of 53.2 mV at that corner. It is set by the received node's own time constant with three preamplifier inputs on it (design review K11), and it is judged against the threshold margin rows when the lane's levels bench is built. The lane's lever, if those rows need it, is driver pre-emphasis at the transmitter, or a higher unit current.

The three amplifiers draw about 37 to 40 uA in reset, the energy table's 40 uA for the preamplifiers. Averaged over a cycle they draw 51 to 67 uA, which adds the latches' switching, 13 to 27 uA for three, to the preamplifiers. The energy table counts that part with the latches, decoder and flip-flops (about 40 uW), and at 1.32 V it takes 17 to 35 uW of that line (design review L9).

Comparison with the conventional latch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The stretch rows compare the thesis's two cells, each directly on the stand-in receiver with the same native pair, in the same run of ``signoff run signoff/lane.toml``.

.. list-table::
   :header-rows: 1

   * - corner
     - isolated kick (mV)
     - conventional kick (mV)
     - ``kickback_ratio``
     - isolated energy (fJ)
     - conventional energy (fJ)
     - ``energy_ratio``
   * - tt
     - 36.83
     - 118.61
     - 0.311
     - 25.80
     - 39.10
     - 0.660
   * - ss_cold_low
     - 27.23
     - 112.56
     - 0.242
     - 17.55
     - 29.36
     - 0.598
   * - ss_hot_low
     - 30.89
     - 132.94
     - 0.232
     - 21.33
     - 34.84
     - 0.612
   * - ff_cold_high
     - 41.68
     - 104.12
     - 0.400
     - 31.85
     - 44.53
     - 0.715
   * - ff_hot_high
     - 45.90
     - 121.73
     - 0.377
     - 50.13
     - 63.44
     - 0.790

The isolated cell kicks the received node 2.5 to 4.3 times less and takes 60 to 79% of the energy per decision, as thesis sections 4.4 and 7.2 describe: its pair drains stay near ground instead of swinging with the latch. The conventional cell made 6 to 8 wrong decisions in its two cycles at every corner and the isolated cell none, because the conventional kick exceeds the half step. These counts are larger than in the earlier runs without reference decoupling (4 at every corner), where the references moved with the kick and kept part of the difference.

Thesis cells alone
~~~~~~~~~~~~~~~~~~

The thesis cells were held to the rows before the lane amplifier existed. The figures of the isolated cell, then named ``toroid_sa_latch`` and the cell of the rows, come from ``signoff run signoff/lane.toml`` inside ``.ci/run`` on a clean clone of commit 273a6ff, before the references were decoupled. Those of ``toroid_sa_conventional`` come from ``signoff sim signoff/lane.toml kickback decision --corner CORNER -D sa=toroid_sa_conventional`` at each corner and ``signoff sim signoff/lane.toml offset --samples 30 -D sa=toroid_sa_conventional``, on another clean clone of the same commit. Both are schematics, and the offset rows hold at tt only, with 30 mismatch samples.

.. list-table:: Offset at tt, 30 samples (mV)
   :header-rows: 1

   * - cell
     - amplifier
     - mean
     - sigma
     - mean less and plus three sigma
   * - ``toroid_sa_isolated``
     - sa1
     - 0.38
     - 10.75
     - -31.86 to 32.62
   * -
     - sa2
     - -5.95
     - 12.75
     - -44.18 to 32.29
   * -
     - sa3
     - -5.55
     - 23.39
     - -75.72 to 64.63
   * - ``toroid_sa_conventional``
     - sa1
     - -0.93
     - 6.62
     - -20.79 to 18.92
   * -
     - sa2
     - 0.34
     - 6.63
     - -19.56 to 20.23
   * -
     - sa3
     - -1.16
     - 7.70
     - -24.27 to 21.95

Every offset row is missed by both cells (limits 5 mV of sigma and a band within 15 mV). In every sample the searches from above and from below agreed within 0.025 mV. The isolated latch has the larger offset, because its pair has no tail and sits near triode while deciding, so the latch devices above it set the trip point (design review R4 and K6).

.. list-table:: Kickback and decision at each corner
   :header-rows: 1

   * - corner
     - ``toroid_sa_isolated`` peak_mv
     - ``toroid_sa_isolated`` delay_ns
     - ``toroid_sa_conventional`` peak_mv
     - ``toroid_sa_conventional`` delay_ns
   * - tt
     - 36.83
     - 0.423
     - 121.64
     - 0.460
   * - ss_cold_low
     - 27.23
     - 1.032
     - 114.08
     - 0.616
   * - ss_hot_low
     - 30.90
     - 0.731
     - 135.16
     - 0.613
   * - ff_cold_high
     - 41.68
     - 0.326
     - 107.91
     - 0.396
   * - ff_hot_high
     - 45.90
     - 0.364
     - 127.37
     - 0.435

Both cells miss the kickback row (10 mV) at every corner and meet the decision row (1.5 ns). The isolated latch made no wrong decision on the stand-in receiver. The conventional cell made 4 in its two cycles at every corner, at L2 and L3, because its kick of about 100 mV on the received node exceeds the half step. The isolated latch is slowest at ss_cold_low, where its pair has the least overdrive. The conventional cell is faster there, because its pair drains are precharged with the latch.

Planted faults
--------------

``tests/faults/narrow_input_pair.patch`` draws the A segments of the preamplifier's native pair (MPAP, the INP half) 20% narrower, W 5 um against 6.25 um, and narrows MPAP in the sheet from W 25 to 20 um with it. A layout narrowed alone fails LVS, and signoff then extracts no netlist for the offset rows to run on, so the sheet follows the layout and the narrowed pair reaches the extracted netlist. It is a ``[[fault]]`` entry of ``signoff/lane.toml`` on the row ``offset_band_sa3``, built with ``make build/gds/toroid_sa.gds build/spice/toroid_sa.spice``. A hand estimate of the shift, (I/gm) ln(1.25) in weak inversion and (2I/gm)(sqrt(1.25) - 1) in strong inversion with gm/I of 23.1 per volt for MPAP at tt, gives 9.6 and 10.2 mV, and on the schematic the patch moved the means of the three amplifiers by 10.5 to 10.8 mV.

``tests/faults/bypassed_isolation.patch`` ties the drain of MISON (SN) to its source (DN) with a metal3 bar across their straps in the drawn ``toroid_sa``, and joins the two nets in the latch's sheet, so the layout still matches and the bypass reaches the extracted netlist. ``tests/faults/bypassed_isolation_p.patch`` does the same to MISOP (SP to DP). Neither is a ``[[fault]]`` entry, because neither fails the kickback row. The make test cases ``faults/bypassed_isolation_fails_kickback_at_tt`` and ``faults/bypassed_isolation_p_fails_kickback_at_tt`` build, extract and run the kickback bench at tt on a patched copy and require the row to fail, and both are listed misses in ``tests/misses``. With the bypass the latch does not reset, which the kickback bench now counts in ``failed_decisions`` instead of stopping, and RX moved by at most 4.90 and 4.88 mV, within the row, because the preamplifier keeps the latch away from the received node (design review R7). The design is not changed to catch either.

Crossings
---------

The decision and kickback benches of ``toroid_sa`` were run once outside CI at the two crossings that the ranges allow, with ``make crossings``. Each takes the RC corner opposite to that of the locked corner at its process and temperature, and both are defined in ``tests/crossings/lane.toml``, which includes ``signoff/lane.toml``.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - temperature
     - VDD
     - R and C
   * - ss_cold_low_rclow
     - ss
     - -20 C
     - 1.08 V
     - low
   * - ff_hot_low_rchigh
     - ff
     - 85 C
     - 1.08 V
     - high

The figures come from the four ``signoff sim tests/crossings/lane.toml BENCH --corner CORNER`` commands of ``make crossings`` on the tree of commit 25f426e, and those of the locked corners from the signoff run above.

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold_low
     - ss_cold_low_rclow
     - ff_hot_high
     - ff_hot_low_rchigh
   * - ``delay_ns``
     - 1.075
     - 0.862
     - 0.488
     - 0.633
   * - ``peak_mv``
     - 3.00
     - 3.59
     - 6.67
     - 5.57
   * - ``settle_l4_l1_8p8_residual_mv``
     - 2.09
     - 1.23
     - 1.48
     - 2.24
   * - ``settle_l4_l1_7p5_residual_mv``
     - 3.95
     - 2.36
     - 2.84
     - 4.38
   * - ``supply_reset_ua``
     - 37.1
     - 37.2
     - 40.1
     - 39.7

Both crossings meet the decision and kickback rows, with no wrong decision, and neither is worse than the locked corner beside it. The RC corner reaches the amplifier through the poly loads, whose sheet resistance is 1700 ohm at low and 2300 ohm at high. In operating points of copies of the decks with the narrow tail, the output common mode of sa3's preamplifier was 0.810 V at ss_cold_low_rclow against 0.715 V at ss_cold_low, and 0.712 V at ff_hot_low_rchigh against 1.047 V at ff_hot_high. The decision follows the drive that this gives the latch's lvt input pair: faster at the slow crossing and slower at the fast one. The kick is lower at the fast crossing, whose supply is 1.08 V. The settling residuals stay within those of the locked corners (worst 4.12 mV at ss_hot_low).

Aspect ratio of the input pair
------------------------------

The kickback bench was run on both cells with the input pair (MINP, MINN) at three widths and L kept at 0.8 um, at tt and 1.2 V. ``benches/aspect.tcl`` writes a copy of each built netlist into ``build/aspect/CELL/wW/`` in which only the W of the two input devices is changed, and runs ``benches/kickback.tcl`` on it with the typical header of the test harness and the kit's resistor models, as ``tests/unit/test_kickback.tcl`` does. A failed run or a missing figure stops the study with no table. The widths stay clear of the W bin edges of the native model (0.42, 0.7, 1 and 4 um), but 2.5 um falls in the bin from 1 to 4 um and the other two widths in the bin above it.

.. code-block:: sh

   make aspect

The figures below come from ``make aspect`` on a clean clone of commit 273a6ff, pinned to two CPUs, when the isolated cell was named ``toroid_sa_latch`` and the references were not decoupled. The six runs took 53 s in all, one after the other on one ngspice thread each. The tests ``aspect/widths_near_a_bin_edge_are_refused`` and ``aspect/failed_run_stops_without_a_table`` hold the study's refusals.

.. list-table::
   :header-rows: 1

   * - cell
     - W (um)
     - W/L
     - ``peak_mv``
     - ``peak_l1_mv``
     - ``peak_l2_mv``
     - ``peak_l3_mv``
     - ``peak_l4_mv``
     - ``wrong_decisions``
   * - toroid_sa_isolated
     - 2.5
     - 3.1
     - 27.557
     - 27.557
     - 26.516
     - 27.207
     - 27.152
     - 0
   * - toroid_sa_isolated
     - 5
     - 6.25
     - 36.835
     - 36.835
     - 36.051
     - 34.186
     - 32.266
     - 0
   * - toroid_sa_isolated
     - 10
     - 12.5
     - 41.011
     - 41.011
     - 35.672
     - 31.879
     - 29.424
     - 0
   * - toroid_sa_conventional
     - 2.5
     - 3.1
     - 73.284
     - 51.377
     - 58.437
     - 66.128
     - 73.284
     - 3
   * - toroid_sa_conventional
     - 5
     - 6.25
     - 121.642
     - 84.676
     - 98.038
     - 110.308
     - 121.642
     - 4
   * - toroid_sa_conventional
     - 10
     - 12.5
     - 180.524
     - 126.600
     - 147.013
     - 164.475
     - 180.524
     - 5

The thesis ran the same sweep in a 0.35 um process at 1.8 V and reports that the kickback of the isolated amplifier depends less on the aspect ratio, while that of the conventional amplifier depends on it linearly (A Quaternary Current Mode Bus Driver and Receiver Circuits, section 7.2, figure 7.3). The figure itself is missing from the text, so only the trend can be compared.

SKY130 shows the same trend. Over the fourfold width the conventional peak grows from 73 to 181 mV (2.46 times, somewhat less than in proportion) with three to five wrong decisions, and the isolated peak grows from 28 to 41 mV (1.49 times) with none. The reason is the one given in thesis section 4.4.3. In copies of the same decks that also measured the pair drains at levels 1 and 4, the conventional pair drains were precharged to 0.94 to 0.97 V and fell by more than 1 V at every width, so the charge coupled through Cgd grows with W. The isolated pair drains rest at ground and moved by at most 0.61 V at 2.5 um and 0.26 V at 10 um, because the charge of the latch sources is shared over a larger drain.

Further runs of the script at 3.9, 4.1 and 20 um (``tclsh benches/aspect.tcl --widths 3.9,4.1,20``) check the bin change. Either side of the edge at 4 um, ``peak_mv`` differs by 1.9% for the isolated cell and 3.6% for the conventional one, about what the slope between 2.5 and 5 um gives for a 5% change of W, so the change of bin does not distort that step. At 20 um the peaks were 33.6 mV (isolated) and 239.4 mV (conventional).
