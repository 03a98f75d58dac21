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
L 4 -120 -20 -80 -20 {}
L 4 80 -20 120 -20 {}
L 4 80 20 120 20 {}
L 4 0 -100 0 -60 {}
L 4 0 60 0 100 {}
L 4 40 60 40 100 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=IREF dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=PG dir=out}
B 5 117.5 17.5 122.5 22.5 {name=IRX dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 37.5 97.5 42.5 102.5 {name=VSUB dir=inout}
T {IREF} -75 -26 0 0 0.2 0.2 {}
T {PG} 75 -26 0 1 0.2 0.2 {}
T {IRX} 75 14 0 1 0.2 0.2 {}
T {VDD} -12 -56 0 0 0.2 0.2 {}
T {VSS} -15 44 0 0 0.2 0.2 {}
T {VSUB} 25 44 0 0 0.2 0.2 {}
T {@symname} -80 -80 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.25 0.25 {}
