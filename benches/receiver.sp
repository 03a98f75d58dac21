* stand-in receiver for the sense-amplifier benches: the lane's extracted
* wire, the native diode array and three replica references, fed by ideal
* currents; a bench part, never a signed-off block
*
* level 1 to 4 sets the wire current to level times iunit. The received node
* RX is the wire's far end on four native units in parallel. Reference k sits
* on two units of the same device fed (k + 1/2) iunit / 2, so it carries the
* current per unit that the received diode has half way between levels k and
* k + 1. The shield_m3_lane subcircuit comes from the extracted netlist.
*
* step moves the wire current by step times iunit at step_at seconds, over
* 100 ps, as a transmitter launching a new symbol; step 0 holds the level.
*
* Each reference is decoupled to VSSA by decap native MOS units of W 100 um
* and L 0.8 um, about 240 fF each at the reference levels (gate on the
* reference, drain, source and body on VSSA), so that the amplifiers' input
* pairs cannot move it within a symbol. The lane's receiver takes the same
* decoupling (doc/sense_amplifier.rst, References).
.subckt toroid_rx_standin RX REF1 REF2 REF3 VSSA level=1 iunit=12u step=0 step_at=1 decap=42
Itx VSSA W pwl(0 {level*iunit} {step_at} {level*iunit} {step_at+100p} {(level+step)*iunit})
Xwire W RX VSSA shield_m3_lane
XD1 RX RX VSSA VSSA sky130_fd_pr__nfet_03v3_nvt w=0.6 l=0.8
XD2 RX RX VSSA VSSA sky130_fd_pr__nfet_03v3_nvt w=0.6 l=0.8
XD3 RX RX VSSA VSSA sky130_fd_pr__nfet_03v3_nvt w=0.6 l=0.8
XD4 RX RX VSSA VSSA sky130_fd_pr__nfet_03v3_nvt w=0.6 l=0.8
Iref1 VSSA REF1 dc {1.5*iunit/2}
XR11 REF1 REF1 VSSA VSSA sky130_fd_pr__nfet_03v3_nvt w=0.6 l=0.8
XR12 REF1 REF1 VSSA VSSA sky130_fd_pr__nfet_03v3_nvt w=0.6 l=0.8
Iref2 VSSA REF2 dc {2.5*iunit/2}
XR21 REF2 REF2 VSSA VSSA sky130_fd_pr__nfet_03v3_nvt w=0.6 l=0.8
XR22 REF2 REF2 VSSA VSSA sky130_fd_pr__nfet_03v3_nvt w=0.6 l=0.8
Iref3 VSSA REF3 dc {3.5*iunit/2}
XR31 REF3 REF3 VSSA VSSA sky130_fd_pr__nfet_03v3_nvt w=0.6 l=0.8
XR32 REF3 REF3 VSSA VSSA sky130_fd_pr__nfet_03v3_nvt w=0.6 l=0.8
XC1 VSSA REF1 VSSA VSSA sky130_fd_pr__nfet_03v3_nvt w=100 l=0.8 mult={decap} m={decap}
XC2 VSSA REF2 VSSA VSSA sky130_fd_pr__nfet_03v3_nvt w=100 l=0.8 mult={decap} m={decap}
XC3 VSSA REF3 VSSA VSSA sky130_fd_pr__nfet_03v3_nvt w=100 l=0.8 mult={decap} m={decap}
.ends toroid_rx_standin
