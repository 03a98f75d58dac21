v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -220 -320 0 0 {name=MPLP
W=6
L=0.35
nf=1
model=pfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {lab_pin.sym} -200 -320 0 1 {name=l1 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -220 -200 0 0 {name=MNLP
W=6
L=0.35
nf=1
model=nfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {lab_pin.sym} -200 -200 0 1 {name=l3 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -380 -320 0 1 {name=MRSTP
W=1
L=0.35
nf=1
model=pfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {lab_pin.sym} -400 -320 0 0 {name=l5 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -560 -320 0 1 {name=MPOP
W=1
L=0.35
nf=1
model=pfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {lab_pin.sym} -580 -320 0 0 {name=l7 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -560 -200 0 1 {name=MNOP
W=1
L=0.35
nf=1
model=nfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {lab_pin.sym} -580 -200 0 0 {name=l9 lab=VSSA}
C {lab_pin.sym} -240 -320 0 0 {name=l10 lab=LN}
C {lab_pin.sym} -240 -200 0 0 {name=l11 lab=LN}
C {lab_pin.sym} -360 -320 0 1 {name=l12 lab=CLK}
N -200 -290 -200 -260 {lab=LP}
N -200 -260 -200 -230 {lab=LP}
N -400 -290 -400 -260 {lab=LP}
N -200 -260 -400 -260 {lab=LP}
N -400 -260 -540 -260 {lab=LP}
C {lab_pin.sym} -200 -260 0 1 {name=l18 lab=LP}
N -540 -320 -540 -260 {lab=LP}
N -540 -260 -540 -200 {lab=LP}
N -580 -290 -580 -260 {lab=OUTP}
N -580 -260 -580 -230 {lab=OUTP}
N -580 -260 -640 -260 {lab=OUTP}
C {opin.sym} -640 -260 0 1 {name=p24 lab=OUTP}
N -200 -350 -200 -380 {lab=VDD}
N -400 -350 -400 -380 {lab=VDD}
N -580 -350 -580 -380 {lab=VDD}
N -580 -170 -580 60 {lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -220 -100 0 0 {name=MISOP
W=1.5
L=0.35
nf=1
model=nfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {lab_pin.sym} -200 -100 0 1 {name=l30 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -220 0 0 0 {name=MINP
W=2
L=0.5
nf=1
model=nfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {lab_pin.sym} -200 0 0 1 {name=l32 lab=VSSA}
N -200 -170 -200 -150 {lab=SP}
N -200 -150 -200 -130 {lab=SP}
C {lab_pin.sym} -200 -150 0 1 {name=l35 lab=SP}
N -200 -70 -200 -50 {lab=DP}
N -200 -50 -200 -30 {lab=DP}
C {lab_pin.sym} -200 -50 0 1 {name=l38 lab=DP}
N -200 30 -200 60 {lab=VSSA}
C {ipin.sym} -240 -100 0 0 {name=p40 lab=CLK}
C {ipin.sym} -240 0 0 0 {name=p41 lab=INP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 -320 0 1 {name=MPLN
W=6
L=0.35
nf=1
model=pfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {lab_pin.sym} 200 -320 0 0 {name=l43 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 -200 0 1 {name=MNLN
W=6
L=0.35
nf=1
model=nfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {lab_pin.sym} 200 -200 0 0 {name=l45 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -320 0 0 {name=MRSTN
W=1
L=0.35
nf=1
model=pfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {lab_pin.sym} 400 -320 0 1 {name=l47 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -320 0 0 {name=MPON
W=1
L=0.35
nf=1
model=pfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {lab_pin.sym} 580 -320 0 1 {name=l49 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 -200 0 0 {name=MNON
W=1
L=0.35
nf=1
model=nfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {lab_pin.sym} 580 -200 0 1 {name=l51 lab=VSSA}
C {lab_pin.sym} 240 -320 0 1 {name=l52 lab=LP}
C {lab_pin.sym} 240 -200 0 1 {name=l53 lab=LP}
C {lab_pin.sym} 360 -320 0 0 {name=l54 lab=CLK}
N 200 -290 200 -260 {lab=LN}
N 200 -260 200 -230 {lab=LN}
N 400 -290 400 -260 {lab=LN}
N 200 -260 400 -260 {lab=LN}
N 400 -260 540 -260 {lab=LN}
C {lab_pin.sym} 200 -260 0 0 {name=l60 lab=LN}
N 540 -320 540 -260 {lab=LN}
N 540 -260 540 -200 {lab=LN}
N 580 -290 580 -260 {lab=OUTN}
N 580 -260 580 -230 {lab=OUTN}
N 580 -260 640 -260 {lab=OUTN}
C {opin.sym} 640 -260 0 0 {name=p66 lab=OUTN}
N 200 -350 200 -380 {lab=VDD}
N 400 -350 400 -380 {lab=VDD}
N 580 -350 580 -380 {lab=VDD}
N 580 -170 580 60 {lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 -100 0 1 {name=MISON
W=1.5
L=0.35
nf=1
model=nfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {lab_pin.sym} 200 -100 0 0 {name=l72 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 0 0 1 {name=MINN
W=2
L=0.5
nf=1
model=nfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {lab_pin.sym} 200 0 0 0 {name=l74 lab=VSSA}
N 200 -170 200 -150 {lab=SN}
N 200 -150 200 -130 {lab=SN}
C {lab_pin.sym} 200 -150 0 0 {name=l77 lab=SN}
N 200 -70 200 -50 {lab=DN}
N 200 -50 200 -30 {lab=DN}
C {lab_pin.sym} 200 -50 0 0 {name=l80 lab=DN}
N 200 30 200 60 {lab=VSSA}
C {lab_pin.sym} 240 -100 0 1 {name=l82 lab=CLK}
C {ipin.sym} 240 0 0 1 {name=p83 lab=INN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=MEQ
W=1.68
L=0.35
nf=1
model=pfet_01v8_lvt
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {lab_pin.sym} 20 -150 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} -20 -150 0 0 {name=l86 lab=CLK}
C {lab_pin.sym} 20 -180 0 1 {name=l87 lab=SP}
C {lab_pin.sym} 20 -120 0 1 {name=l88 lab=SN}
N -640 -380 -580 -380 {lab=VDD}
N -580 -380 -400 -380 {lab=VDD}
N -400 -380 -200 -380 {lab=VDD}
N -200 -380 200 -380 {lab=VDD}
N 200 -380 400 -380 {lab=VDD}
N 400 -380 580 -380 {lab=VDD}
C {iopin.sym} -640 -380 0 1 {name=p95 lab=VDD}
N -640 60 -580 60 {lab=VSSA}
N -580 60 -200 60 {lab=VSSA}
N -200 60 200 60 {lab=VSSA}
N 200 60 580 60 {lab=VSSA}
C {iopin.sym} -640 60 0 1 {name=p100 lab=VSSA}
T {the latch of the lane amplifier toroid_sa, driven by its preamplifier} -620 145 0 0 0.3 0.3 {}
T {every device has its own format attribute to keep m= off its netlist line} -620 185 0 0 0.3 0.3 {}
T {generated by cells/sheets.py: edit that script and run it again, not this sheet} -620 225 0 0 0.3 0.3 {}
