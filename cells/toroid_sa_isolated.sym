v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -120 -40 -80 -40 {}
L 4 -120 -20 -80 -20 {}
L 4 -120 0 -80 0 {}
L 4 80 -20 120 -20 {}
L 4 80 20 120 20 {}
L 4 -120 40 -80 40 {}
L 4 0 -100 0 -60 {}
L 4 0 60 0 100 {}
L 4 40 60 40 100 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=INP dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=INN dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=CLK dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=OUTP dir=out}
B 5 117.5 17.5 122.5 22.5 {name=OUTN dir=out}
B 5 -122.5 37.5 -117.5 42.5 {name=NB dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSSA dir=inout}
B 5 37.5 97.5 42.5 102.5 {name=VSUB dir=inout}
P 4 4 -80 -5 -70 0 -80 5 -80 -5 {}
T {INP} -75 -46 0 0 0.2 0.2 {}
T {INN} -75 -26 0 0 0.2 0.2 {}
T {CLK} -65 -6 0 0 0.2 0.2 {}
T {NB} -75 34 0 0 0.2 0.2 {}
T {OUTP} 75 -26 0 1 0.2 0.2 {}
T {OUTN} 75 14 0 1 0.2 0.2 {}
T {VDD} -12 -56 0 0 0.2 0.2 {}
T {VSSA} -15 44 0 0 0.2 0.2 {}
T {VSUB} 25 44 0 0 0.2 0.2 {}
T {@symname} -80 -80 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.25 0.25 {}
