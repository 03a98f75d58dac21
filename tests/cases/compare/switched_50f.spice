* behavioural amplifier for the energy check: the outputs of
* tests/cases/sense/rc.spice, and 50 fF that CLK empties into VSSA and VDD
* fills again while CLK is low, so VDD gives 50 fF times VDD squared a cycle.
* The two switches never conduct together. 0.25 fF from CLK to INP kicks the
* received node at every clock edge.
.subckt sense_switched_50f INP INN CLK OUTP OUTN NB VDD VSSA VSUB
Bp up VSSA v = v(VDD,VSSA) * (1 + v(CLK,VSSA) / v(VDD,VSSA) * tanh(1000 * v(INP,INN))) / 2
Bn un VSSA v = v(VDD,VSSA) * (1 - v(CLK,VSSA) / v(VDD,VSSA) * tanh(1000 * v(INP,INN))) / 2
Rp up OUTP 1k
Cp OUTP VSSA 0.5p
Rn un OUTN 1k
Cn OUTN VSSA 0.5p
Bfill VDD X i = 1m * v(VDD,X) / (1 + exp((v(CLK,VSSA) - 0.25 * v(VDD,VSSA)) / 0.01))
Bempty X VSSA i = 1m * v(X,VSSA) / (1 + exp((0.75 * v(VDD,VSSA) - v(CLK,VSSA)) / 0.01))
Cswitched X VSSA 50f
Ckick CLK INP 0.25f
.ends sense_switched_50f
