* behavioural amplifier whose outputs never part by more than 0.49 VDD
.subckt sense_short INP INN CLK OUTP OUTN NB VDD VSSA VSUB
Bp up VSSA v = v(VDD,VSSA) * (1 + 0.49 * v(CLK,VSSA) / v(VDD,VSSA) * tanh(1000 * v(INP,INN))) / 2
Bn un VSSA v = v(VDD,VSSA) * (1 - 0.49 * v(CLK,VSSA) / v(VDD,VSSA) * tanh(1000 * v(INP,INN))) / 2
Rp up OUTP 1k
Cp OUTP VSSA 0.5p
Rn un OUTN 1k
Cn OUTN VSSA 0.5p
.ends sense_short
