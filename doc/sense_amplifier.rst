Sense amplifiers
================

Two latched sense amplifiers are drawn in xschem in ``cells/``. ``toroid_sa_latch`` is the isolated differential pair of thesis section 4.3 (figure 4.4), and ``toroid_sa_conventional`` is the clocked-tail amplifier of thesis section 4.2 (figure 4.2) at the same input pair size. The isolated cell is the latch that the lane's amplifier will place behind its native preamplifier, and the conventional cell is kept for the comparison rows. Both have the same ports, so every sense-amplifier bench runs on either cell.

Operation
---------

While CLK is low, the reset devices pull both latch nodes (LP and LN) to VDD, so both outputs are low. When CLK rises, the reset devices turn off and the input pair starts to discharge the latch through the latch NMOS. The side whose input is higher draws more current, so its latch node falls first and the cross-coupled inverters complete the decision. OUTP is the inverted LP, so OUTP goes to VDD and OUTN stays at VSSA when INP is above INN, and the reverse when INP is below INN.

Each latch node drives an inverter of its own, so the latch sees the same load whatever is connected to the outputs. Every NMOS body is on VSSA and every PMOS body is on VDD.

Isolated differential pair
--------------------------

In ``toroid_sa_latch`` the input pair has no tail, and its sources are on VSSA. Two clocked isolation devices connect the pair drains (DP, DN) to the sources of the latch NMOS (SP, SN). In reset they are off, so the pair drains stay near VSSA while the latch sources float up to about a threshold below VDD. The pair drains therefore do not follow the large swing of the latch, and the energy of a cycle does not depend on the size of the pair (thesis equations 4.4 and 4.7).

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

The input pair has 4 um2 of gate per device, and its L of 0.8 um lies inside the upper length bin of the native model. The other sizes are the plain sizes of the thesis cell and have not been tuned. In review runs a cell of this kind had 15.9 mV of offset sigma, and three of them kicked the received node by 13 to 42 mV (design review R1). It is expected to miss the offset and kickback rows, which is why the lane's amplifier adds a preamplifier and widens the latch.

Conventional amplifier
----------------------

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

The ports are listed in the order of the ``.subckt`` line and of the symbol pins.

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
     - reset while low, decision on the rising edge
   * - OUTP
     - output
     - high when INP is above INN
   * - OUTN
     - output
     - high when INP is below INN
   * - NB
     - input
     - tail bias of the preamplifier in the lane's amplifier, not connected in these two cells
   * - VDD
     - supply
     - 1.2 V supply, PMOS bodies
   * - VSSA
     - supply
     - receiver ground, NMOS bodies and input pair sources

Netlists
--------

The two sheets are generated by ``cells/sheets.py``, which places every device and label of both cells (``python3 cells/sheets.py cells toroid_sa_latch toroid_sa_conventional``), and are committed with it. A change is made in the script and the sheets are written again; the test ``cells/sheets_match_their_generator`` holds the committed sheets to the script's output. ``make lane`` netlists each schematic into ``build/spice/NAME.spice`` with xschem in batch mode:

.. code-block:: sh

   xschem -q -x -n -s --rcfile cells/xschemrc -o build/spice -N toroid_sa_latch.spice cells/toroid_sa_latch.sch

``cells/xschemrc`` sets the symbol path to the cells folder, the PDK's xschem symbols and xschem's own device library, and writes the top level as a subcircuit. Because the rc file is given on the command line, xschem does not read one from HOME, although it still creates ``~/.xschem``. The kit's device symbols add ``mult=`` and ``m=`` to every device line, so every device instance carries its own format attribute without them. xschem exits with a non-zero status on a dangling pin, which stops the build.

``tests/unit/test_cells.tcl`` checks that each netlist has the eight ports in order and exactly the devices in the tables above, with no ``m=`` and no element other than a kit device. It also simulates each cell once at tt with INP 10 mV above INN and once with INP 10 mV below, at a common mode of 0.3 V and VDD of 1.2 V, with CLK rising at 2 ns. Both outputs must be below 0.3 V in reset, and at 4 ns the high output must be above 0.9 V and the low output below 0.3 V.

Offset bench
------------

``benches/offset.tcl`` finds the trip point of three amplifiers, the differential input INP - INN at which the decision changes, and prints it in mV with its sign as ``sa1_mv``, ``sa2_mv`` and ``sa3_mv``. Amplifier k has its inputs split evenly about a buffered copy of reference k of the stand-in receiver (``benches/receiver.sp``), taken from the operating point of the same ngspice run, so the common mode follows the corner and the sample's mismatch in the replica diodes. Each amplifier has its own NB diode and its own mismatch, as the three amplifiers of the lane have.

Each trial is one transient that starts from a DC operating point with CLK low, so the latch is fully reset and keeps no memory of earlier trials (design review K9). CLK rises at 0.2 ns, and OUTP - OUTN is read at the end of the run, 4 ns after the edge. The sign of that difference is the decision, and a trial in which the outputs differ by less than half the supply at that time fails the run. The three amplifiers take their own probes in the same transient.

The search runs in a loop of the control section, because a run keeps its mismatch sample only within one ngspice process. Two binary searches are made. The search from above probes +250 mV, -250 mV and +50 mV and then bisects 13 times. The search from below probes -250 mV, +250 mV and -50 mV before it bisects, so for a trip within 50 mV the two share no probe but the range ends. Each search ends with a bracket of 0.0244 or 0.0366 mV, and its trip point is the middle of that bracket. ``saK_mv`` is the mean of the two searches, and ``saK_search_mv`` is the trip from above less the trip from below.

.. list-table::
   :header-rows: 1

   * - setting
     - value
   * - search range
     - plus or minus 250 mV
   * - final bracket
     - 0.05 mV or less
   * - trials in a run
     - 32, each on all three amplifiers
   * - integration
     - gear, maximum step 2.5 ps
   * - clock edge
     - 50 ps, shared with the decision and kickback benches
   * - read time
     - 4 ns after the clock edge

The scorer rebuilds each bracket from the decisions printed in the log rather than trusting the loop. An amplifier gets no figure, and the run fails, when one of its trials did not decide or ended before the read time, when a search does not start at its two range ends or decides the wrong way at one of them (the trip lies outside the range), when the decisions of one search or of both together are not monotonic in the input, or when a bracket is wider than 0.05 mV. A marked line that cannot be read voids the whole log. ``--log FILE`` scores a saved log again, and ``--max-step SECONDS`` runs with another step.

The figures of this paragraph and the next come from runs of copies of the offset deck on the working tree before commit 273a6ff, with the search range then at 100 mV; ``make test`` does not repeat them. On the first mismatch sample of ``toroid_sa_latch`` at tt, a maximum step of 1.25 ps moved the trip points by at most 0.07 mV and one of 5 ps by up to 0.31 mV. The trip point depends on the clock edge. In the same sample sa3 tripped at 13.2 mV with a 20 ps edge and at 23.5 mV with a 100 ps edge, so the edge must be revisited when the lane's clock driver is drawn. One sample takes about 11 s on one core at tt.

The test ``offset/known_shift_moves_the_trip`` checks the figure against a known offset. It wraps the cell with a source in series with INP, which lowers the input device's gate, and so shifts its threshold as seen from the input, by exactly the source voltage. At tt without mismatch the three trip points were 0.0000 mV with the source at 0 V and 9.9976 mV with it at 10 mV, and the test requires a move of 10 mV within 0.5 mV. Applying the whole probe to each input instead of half moved them by 4.9988 mV, and swapped inputs failed the bracket, so the test catches both.

At ss_cold_low the thesis cell regenerates slowly near its trip point (a time constant of about 0.6 ns), so a probe that lands within about a microvolt of the trip has not decided after 4 ns. Both samples tried at that corner failed, and one of three still failed with a 7 ns wait. At tt the slowest decision seen near the trip came about 1.4 ns after the edge.

Kickback and decision benches
-----------------------------

``benches/kickback.tcl`` and ``benches/decision.tcl`` are command benches of ``signoff/lane.toml`` that share ``benches/sense.tcl`` with the offset bench. Each writes its own ngspice deck around the amplifier in ``$SIGNOFF_NETLIST``, which must define exactly one subcircuit with the eight ports above. The amplifier is taken from that netlist, because signoff passes the bench's cell (``-D sa=toroid_sa_conventional`` selects the other one) but not the entries of ``[vars]``. Every deck includes ``$SIGNOFF_HEADER`` for the models, temperature and seed, and the stand-in receiver ``benches/receiver.sp`` with the extracted wire ``build/extracted/shield_m3_lane.spice``. It runs with gear integration and a maximum step of 5 ps, on one ngspice thread. Clocks, supplies and inputs are ideal sources. NB is held by an nfet_01v8_lvt diode of W 2 um and L 1 um on an ideal 12 uA, so the bias line of the lane's amplifier is never a current into an open node.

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

The log notes for each level the settled value, the time and sign of the excursion and how far the references move. The stand-in receiver has no decoupling on its references, which in the kickback logs of ``signoff sim signoff/lane.toml kickback --corner tt`` on the working tree before commit 273a6ff moved by about 73 mV with the isolated cell and by about 230 mV with the conventional one at tt. ``rx_refK_lN_mv`` therefore differs from the settled difference by more than the excursion of RX alone.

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

Checks of the figures
~~~~~~~~~~~~~~~~~~~~~

``tests/unit/test_kickback.tcl`` and ``tests/unit/test_decision.tcl`` score made-up logs with a case just past each limit of the scorers, the worst level and the slowest case in more than one order, and garbled, cut and missing output. They also run both benches on the behavioural amplifiers in ``tests/cases/sense`` (one that takes no input charge, one that decides the wrong way and one whose outputs stop at 0.49 VDD) and on ``toroid_sa_latch`` at tt.

In the test ``kickback/halved_step_moves_peak_under_1mv``, halving the maximum step to 2.5 ps moved ``peak_mv`` of the isolated cell at tt from 36.8349 to 36.8346 mV, and no level by more than 0.08 mV. The test allows 1 mV (design review R11).

The kickback figure is checked against the charge that reaches RX, in the test ``kickback/peak_matches_charge_over_capacitance``, whose run gave the figures of this paragraph. At tt the isolated cell's worst level is L1, with an excursion of +36.83 mV at 2.07 ns, 48 ps after CLK crosses half the supply. From 0.5 ns before that edge to the peak, the three input gates put 2.133 fC into RX, and the diode array carried away 0.171 fC, its small-signal conductance (122 uS) times the integrated excursion. An AC run of the receiver alone at 100 MHz gives RX 53.14 fF, of which 50.35 fF are the wire's capacitors in the extracted netlist. The charge over the capacitance is +36.93 mV, 0.3% above the bench's figure, and the test allows 10%. The same sum for the conventional cell, whose excursions of 85 to 122 mV take the diode far from its small-signal conductance, is 4 to 27% short, so that cell is not checked this way.

The delay figure is checked by a second simulation, in the test ``decision/latch_delay_matches_a_separate_meas``, whose run gave these figures. The slowest case of the isolated cell at tt (``delay_sa3_above_ns``, 0.4231 ns) was run again in a separate deck with a maximum step of 2 ps and timed by ngspice's own ``meas`` between the two crossings, which gave 0.4236 ns. The test allows 2% or 10 ps, whichever is larger. A behavioural amplifier whose outputs follow the clock through one pole of 0.5 ns gives 0.3468 ns both in the bench and by hand, where a 50 ps ramp into that pole reaches half its step 0.3468 ns after the ramp's middle.

Results
-------

The figures of ``toroid_sa_latch`` come from ``signoff run signoff/lane.toml`` inside ``.ci/run`` on a clean clone of commit 273a6ff. Those of ``toroid_sa_conventional`` come from ``signoff sim signoff/lane.toml kickback decision --corner CORNER -D sa=toroid_sa_conventional`` at each corner and ``signoff sim signoff/lane.toml offset --samples 30 -D sa=toroid_sa_conventional``, on another clean clone of the same commit. Both are schematics, and the offset rows hold at tt only, with 30 mismatch samples.

.. list-table:: Offset at tt, 30 samples (mV)
   :header-rows: 1

   * - cell
     - amplifier
     - mean
     - sigma
     - mean less and plus three sigma
   * - ``toroid_sa_latch``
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
     - ``toroid_sa_latch`` peak_mv
     - ``toroid_sa_latch`` delay_ns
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

Planted fault
~~~~~~~~~~~~~

``tests/faults/narrow_input_pair.patch`` draws the INP half of the thesis latch's pair 20% narrower (W 4 um against 5 um). On a clean clone of commit 273a6ff with the patch applied, ``signoff sim signoff/lane.toml offset --samples 30`` moved the mean offset from 0.38 to 42.89 mV (sa1), from -5.95 to 56.18 mV (sa2) and from -5.55 to 73.26 mV (sa3), with sigmas of 11.02, 10.73 and 21.91 mV, so the band rows would catch it by far. A square-law estimate for a pair in saturation at equal currents, Vov (1/sqrt(0.8) - 1), gives 28 to 45 mV at the three common modes (an overdrive of about 0.24 to 0.38 V, the native threshold being near 0 V). The simulated shifts are 1.5 to 1.8 times that. The estimate assumes saturation at equal currents, which the tailless pair does not have while it decides (design review R4). The thesis latch misses the offset rows without the fault, so signoff could not judge the fault there, and its entry waits for an amplifier that passes them (``signoff/pending``).

Aspect ratio of the input pair
------------------------------

The kickback bench was run on both cells with the input pair (MINP, MINN) at three widths and L kept at 0.8 um, at tt and 1.2 V. ``scripts/aspect_study.tcl`` writes a copy of each built netlist into ``build/aspect/CELL/wW/`` in which only the W of the two input devices is changed, and runs ``benches/kickback.tcl`` on it with the typical header of the test harness and the kit's resistor models, as ``tests/unit/test_kickback.tcl`` does. A failed run or a missing figure stops the study with no table. The widths stay clear of the W bin edges of the native model (0.42, 0.7, 1 and 4 um), but 2.5 um falls in the bin from 1 to 4 um and the other two widths in the bin above it.

.. code-block:: sh

   make aspect

The figures below come from ``make aspect`` on a clean clone of commit 273a6ff, pinned to two CPUs. The six runs took 53 s in all, one after the other on one ngspice thread each. The tests ``aspect/widths_near_a_bin_edge_are_refused`` and ``aspect/failed_run_stops_without_a_table`` hold the study's refusals.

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
   * - toroid_sa_latch
     - 2.5
     - 3.1
     - 27.557
     - 27.557
     - 26.516
     - 27.207
     - 27.152
     - 0
   * - toroid_sa_latch
     - 5
     - 6.25
     - 36.835
     - 36.835
     - 36.051
     - 34.186
     - 32.266
     - 0
   * - toroid_sa_latch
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

Further runs of the script at 3.9, 4.1 and 20 um (``tclsh scripts/aspect_study.tcl --widths 3.9,4.1,20``) check the bin change. Either side of the edge at 4 um, ``peak_mv`` differs by 1.9% for the isolated cell and 3.6% for the conventional one, about what the slope between 2.5 and 5 um gives for a 5% change of W, so the change of bin does not distort that step. At 20 um the peaks were 33.6 mV (isolated) and 239.4 mV (conventional).
