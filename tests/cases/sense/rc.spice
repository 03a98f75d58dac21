* behavioural amplifier for the decision tests: once CLK is high, OUTP - OUTN
* moves toward VDD times the sign of INP - INN through one pole of 0.5 ns
.subckt sense_rc INP INN CLK OUTP OUTN NB VDD VSSA VSUB
Bp up VSSA v = v(VDD,VSSA) * (1 + v(CLK,VSSA) / v(VDD,VSSA) * tanh(1000 * v(INP,INN))) / 2
Bn un VSSA v = v(VDD,VSSA) * (1 - v(CLK,VSSA) / v(VDD,VSSA) * tanh(1000 * v(INP,INN))) / 2
Rp up OUTP 1k
Cp OUTP VSSA 0.5p
Rn un OUTN 1k
Cn OUTN VSSA 0.5p
.ends sense_rc
