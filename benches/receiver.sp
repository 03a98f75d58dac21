* stand-in receiver for the sense-amplifier benches: the lane's extracted
* wire, the native diode array and three replica references, fed by ideal
* currents; a bench part, never a signed-off block
*
* level 1 to 4 sets the wire current to level times iunit. The received node
* RX is the wire's far end on four native units in parallel. Reference k sits
* on two units of the same device fed (k + 1/2) iunit / 2, so it carries the
* current per unit that the received diode has half way between levels k and
* k + 1. The shield_m3_lane subcircuit comes from the extracted netlist.
.subckt toroid_rx_standin RX REF1 REF2 REF3 VSSA level=1 iunit=12u
Itx VSSA W dc {level*iunit}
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
.ends toroid_rx_standin
