* behavioural amplifier with a preamplifier of gain 5: XP - XN follows
* 5 (INP - INN), and the outputs move as in rc.spice once CLK is high
.subckt sense_gain INP INN CLK OUTP OUTN NB VDD VSSA VSUB
Exp XP VSSA INP INN 2.5
Exn XN VSSA INN INP 2.5
Bp up VSSA v = v(VDD,VSSA) * (1 + v(CLK,VSSA) / v(VDD,VSSA) * tanh(1000 * v(XP,XN))) / 2
Bn un VSSA v = v(VDD,VSSA) * (1 - v(CLK,VSSA) / v(VDD,VSSA) * tanh(1000 * v(XP,XN))) / 2
Rp up OUTP 1k
Cp OUTP VSSA 0.5p
Rn un OUTN 1k
Cn OUTN VSSA 0.5p
.ends sense_gain
