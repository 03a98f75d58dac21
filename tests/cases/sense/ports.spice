* an amplifier without its bias port
.subckt sense_no_bias INP INN CLK OUTP OUTN VDD VSSA
.ends sense_no_bias
