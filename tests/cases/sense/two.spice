* two subcircuits with the amplifier's ports
.subckt sense_one INP INN CLK OUTP OUTN NB VDD VSSA VSUB
.ends sense_one
.subckt sense_two VDD VSSA VSUB INP INN CLK OUTP OUTN NB
.ends sense_two
