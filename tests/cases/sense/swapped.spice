* behavioural amplifier that decides every input the wrong way
.subckt sense_swapped INP INN CLK OUTP OUTN NB VDD VSSA VSUB
Bp up VSSA v = v(VDD,VSSA) * (1 + v(CLK,VSSA) / v(VDD,VSSA) * tanh(1000 * v(INN,INP))) / 2
Bn un VSSA v = v(VDD,VSSA) * (1 - v(CLK,VSSA) / v(VDD,VSSA) * tanh(1000 * v(INN,INP))) / 2
Rp up OUTP 1k
Cp OUTP VSSA 0.5p
Rn un OUTN 1k
Cn OUTN VSSA 0.5p
.ends sense_swapped
