* behavioural preamplifier of gain 5 with one pole of 10 kOhm and 50 fF
* (0.5 ns) on each output; the outputs carry no decision
.subckt sense_pole INP INN CLK OUTP OUTN NB VDD VSSA VSUB
Ep ep VSSA INP INN 2.5
En en VSSA INN INP 2.5
Rp ep XP 10k
Cp XP VSSA 50f
Rn en XN 10k
Cn XN VSSA 50f
Rop OUTP VSSA 1k
Ron OUTN VSSA 1k
.ends sense_pole
