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
L 4 -120 20 -80 20 {}
L 4 80 -20 120 -20 {}
L 4 0 -100 0 -60 {}
L 4 0 60 0 100 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=INP dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=INN dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=OUT dir=out}
B 5 -122.5 17.5 -117.5 22.5 {name=NB dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {INP} -75 -46 0 0 0.2 0.2 {}
T {INN} -75 -26 0 0 0.2 0.2 {}
T {NB} -75 14 0 0 0.2 0.2 {}
T {OUT} 75 -26 0 1 0.2 0.2 {}
T {VDD} -12 -56 0 0 0.2 0.2 {}
T {VSS} -12 44 0 0 0.2 0.2 {}
T {@symname} -80 -80 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.25 0.25 {}
