v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -320 0 0 {name=MREF1
W=2.5
L=1
nf=1
model=pfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {lab_pin.sym} -580 -320 0 1 {name=l1 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -200 0 0 {name=MRC1
W=2
L=1
nf=1
model=pfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {lab_pin.sym} -580 -200 0 1 {name=l3 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -480 -200 0 1 {name=MRD1
W=2
L=1
nf=1
model=pfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {lab_pin.sym} -500 -200 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -620 -320 0 0 {name=l6 lab=PG}
C {lab_pin.sym} -580 -350 0 1 {name=l7 lab=VDD}
N -580 -290 -580 -260 {lab=RI1}
N -580 -260 -580 -230 {lab=RI1}
N -580 -260 -500 -260 {lab=RI1}
N -500 -260 -500 -230 {lab=RI1}
C {lab_pin.sym} -580 -260 0 0 {name=l12 lab=RI1}
C {lab_pin.sym} -620 -200 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} -580 -170 0 1 {name=l14 lab=RD}
C {lab_pin.sym} -460 -200 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} -500 -170 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -360 -320 0 0 {name=MREF2
W=2.5
L=1
nf=1
model=pfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {lab_pin.sym} -340 -320 0 1 {name=l18 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -360 -200 0 0 {name=MRC2
W=2
L=1
nf=1
model=pfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {lab_pin.sym} -340 -200 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -240 -200 0 1 {name=MRD2
W=2
L=1
nf=1
model=pfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {lab_pin.sym} -260 -200 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} -380 -320 0 0 {name=l23 lab=PG}
C {lab_pin.sym} -340 -350 0 1 {name=l24 lab=VDD}
N -340 -290 -340 -260 {lab=RI2}
N -340 -260 -340 -230 {lab=RI2}
N -340 -260 -260 -260 {lab=RI2}
N -260 -260 -260 -230 {lab=RI2}
C {lab_pin.sym} -340 -260 0 0 {name=l29 lab=RI2}
C {lab_pin.sym} -380 -200 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} -340 -170 0 1 {name=l31 lab=RD}
C {lab_pin.sym} -220 -200 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} -260 -170 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -320 0 0 {name=MCP1
W=2.5
L=1
nf=1
model=pfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {lab_pin.sym} 140 -320 0 1 {name=l35 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -200 0 0 {name=MCC1
W=2
L=1
nf=1
model=pfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {lab_pin.sym} 140 -200 0 1 {name=l37 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -200 0 1 {name=MCD1
W=2
L=1
nf=1
model=pfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {lab_pin.sym} 220 -200 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 100 -320 0 0 {name=l40 lab=PG}
C {lab_pin.sym} 140 -350 0 1 {name=l41 lab=VDD}
N 140 -290 140 -260 {lab=II1}
N 140 -260 140 -230 {lab=II1}
N 140 -260 220 -260 {lab=II1}
N 220 -260 220 -230 {lab=II1}
C {lab_pin.sym} 140 -260 0 0 {name=l46 lab=II1}
C {lab_pin.sym} 100 -200 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 140 -170 0 1 {name=l48 lab=IRX}
C {lab_pin.sym} 260 -200 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 220 -170 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -320 0 0 {name=MCP2
W=2.5
L=1
nf=1
model=pfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {lab_pin.sym} 380 -320 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -200 0 0 {name=MCC2
W=2
L=1
nf=1
model=pfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {lab_pin.sym} 380 -200 0 1 {name=l54 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -200 0 1 {name=MCD2
W=2
L=1
nf=1
model=pfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {lab_pin.sym} 460 -200 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} 340 -320 0 0 {name=l57 lab=PG}
C {lab_pin.sym} 380 -350 0 1 {name=l58 lab=VDD}
N 380 -290 380 -260 {lab=II2}
N 380 -260 380 -230 {lab=II2}
N 380 -260 460 -260 {lab=II2}
N 460 -260 460 -230 {lab=II2}
C {lab_pin.sym} 380 -260 0 0 {name=l63 lab=II2}
C {lab_pin.sym} 340 -200 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 380 -170 0 1 {name=l65 lab=IRX}
C {lab_pin.sym} 500 -200 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 460 -170 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -600 60 0 0 {name=MLEVEL
W=2
L=0.8
nf=1
model=nfet_03v3_nvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {lab_pin.sym} -580 60 0 1 {name=l69 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 200 0 0 {name=MDIODE1
W=1
L=1
nf=1
model=nfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {lab_pin.sym} -580 200 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} -620 200 0 0 {name=l72 lab=IREF}
C {lab_pin.sym} -580 230 0 1 {name=l73 lab=VSS}
N -620 60 -640 60 {lab=IREF}
N -640 60 -640 0 {lab=IREF}
N -640 0 -580 0 {lab=IREF}
N -580 30 -580 0 {lab=IREF}
N -580 0 -580 -40 {lab=IREF}
N -580 -40 -760 -40 {lab=IREF}
C {ipin.sym} -760 -40 0 0 {name=p80 lab=IREF}
N -580 90 -580 130 {lab=X}
N -580 130 -580 170 {lab=X}
C {lab_pin.sym} -580 130 0 1 {name=l83 lab=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -460 200 0 0 {name=MDIODE2
W=1
L=1
nf=1
model=nfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {lab_pin.sym} -440 200 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} -480 200 0 0 {name=l86 lab=IREF}
C {lab_pin.sym} -440 170 0 1 {name=l87 lab=X}
C {lab_pin.sym} -440 230 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -320 200 0 0 {name=MDIODE3
W=1
L=1
nf=1
model=nfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {lab_pin.sym} -300 200 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} -340 200 0 0 {name=l91 lab=IREF}
C {lab_pin.sym} -300 170 0 1 {name=l92 lab=X}
C {lab_pin.sym} -300 230 0 1 {name=l93 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -180 200 0 0 {name=MDIODE4
W=1
L=1
nf=1
model=nfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {lab_pin.sym} -160 200 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} -200 200 0 0 {name=l96 lab=IREF}
C {lab_pin.sym} -160 170 0 1 {name=l97 lab=X}
C {lab_pin.sym} -160 230 0 1 {name=l98 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -40 200 0 0 {name=MDIODE5
W=1
L=1
nf=1
model=nfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {lab_pin.sym} -20 200 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} -60 200 0 0 {name=l101 lab=IREF}
C {lab_pin.sym} -20 170 0 1 {name=l102 lab=X}
C {lab_pin.sym} -20 230 0 1 {name=l103 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 200 0 0 {name=MDIODE6
W=1
L=1
nf=1
model=nfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {lab_pin.sym} 120 200 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 80 200 0 0 {name=l106 lab=IREF}
C {lab_pin.sym} 120 170 0 1 {name=l107 lab=X}
C {lab_pin.sym} 120 230 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 200 0 0 {name=MDIODE7
W=1
L=1
nf=1
model=nfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {lab_pin.sym} 260 200 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l111 lab=IREF}
C {lab_pin.sym} 260 170 0 1 {name=l112 lab=X}
C {lab_pin.sym} 260 230 0 1 {name=l113 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 200 0 0 {name=MDIODE8
W=1
L=1
nf=1
model=nfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {lab_pin.sym} 400 200 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 360 200 0 0 {name=l116 lab=IREF}
C {lab_pin.sym} 400 170 0 1 {name=l117 lab=X}
C {lab_pin.sym} 400 230 0 1 {name=l118 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 200 0 0 {name=MSINK1
W=1
L=1
nf=1
model=nfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {lab_pin.sym} 540 200 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 500 200 0 0 {name=l121 lab=IREF}
C {lab_pin.sym} 540 170 0 1 {name=l122 lab=RD}
C {lab_pin.sym} 540 230 0 1 {name=l123 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 200 0 0 {name=MSINK2
W=1
L=1
nf=1
model=nfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {lab_pin.sym} 680 200 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 640 200 0 0 {name=l126 lab=IREF}
C {lab_pin.sym} 680 170 0 1 {name=l127 lab=RD}
C {lab_pin.sym} 680 230 0 1 {name=l128 lab=VSS}
C {toroid_bias_amp.sym} 200 -20 0 0 {name=XAMP}
C {lab_pin.sym} 80 -60 0 1 {name=l130 lab=RD}
C {lab_pin.sym} 80 -40 0 1 {name=l131 lab=X}
C {lab_pin.sym} 80 0 0 1 {name=l132 lab=IREF}
C {lab_pin.sym} 320 -40 0 0 {name=l133 lab=PG}
C {lab_pin.sym} 200 -120 0 0 {name=l134 lab=VDD}
C {lab_pin.sym} 200 80 0 0 {name=l135 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -320 0 0 {name=MLINE
W=60
L=5
nf=1
model=pfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {lab_pin.sym} 640 -320 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 600 -320 0 0 {name=l138 lab=PG}
C {lab_pin.sym} 640 -350 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 640 -290 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -300 0 0 {name=CMILLER1
W=22.4
L=22.4
model=cap_mim_m3_1
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {lab_pin.sym} 800 -330 0 1 {name=l142 lab=RD}
C {lab_pin.sym} 800 -270 0 1 {name=l143 lab=PG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -300 0 0 {name=CMILLER2
W=22.4
L=22.4
model=cap_mim_m3_1
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {lab_pin.sym} 900 -330 0 1 {name=l145 lab=RD}
C {lab_pin.sym} 900 -270 0 1 {name=l146 lab=PG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -300 0 0 {name=CMILLER3
W=22.4
L=22.4
model=cap_mim_m3_1
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {lab_pin.sym} 1000 -330 0 1 {name=l148 lab=RD}
C {lab_pin.sym} 1000 -270 0 1 {name=l149 lab=PG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -300 0 0 {name=CMILLER4
W=22.4
L=22.4
model=cap_mim_m3_1
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {lab_pin.sym} 1100 -330 0 1 {name=l151 lab=RD}
C {lab_pin.sym} 1100 -270 0 1 {name=l152 lab=PG}
C {opin.sym} -760 340 0 0 {name=p153 lab=PG}
C {opin.sym} -760 380 0 0 {name=p154 lab=IRX}
C {iopin.sym} -760 420 0 1 {name=p155 lab=VDD}
C {iopin.sym} -760 460 0 1 {name=p156 lab=VSS}
C {iopin.sym} -760 500 0 1 {name=p157 lab=VSUB}
T {VSUB is the substrate ring outside the tub and reaches no device} -740 505 0 0 0.3 0.3 {}
T {the MIM capacitors have their top plates (c0) on RD and their bottom plates (c1, metal3) on PG} -740 545 0 0 0.3 0.3 {}
T {every device has its own format attribute to keep m= off its netlist line} -740 585 0 0 0.3 0.3 {}
T {generated by cells/sheets.py: edit that script and run it again, not this sheet} -740 625 0 0 0.3 0.3 {}
