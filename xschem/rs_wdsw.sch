v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -600 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} 40 -560 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} 40 -520 0 0 {name=p3 lab=WD}
C {devices/ipin.sym} 40 -480 0 0 {name=p4 lab=WDB}
C {devices/ipin.sym} 40 -440 0 0 {name=p5 lab=WDG}
C {devices/iopin.sym} 40 -400 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 40 -360 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -560 0 0 {name=Mlink
L=0.15
W=3
nf=2
mult=1
ad=0.435
pd=3.58
as=0.87
ps=7.16
nrd=0.0967 nrs=0.0967
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 -590 0 1 {name=l_Mlinkd lab=BL}
C {devices/lab_pin.sym} 280 -560 0 0 {name=l_Mlinkg lab=WD}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l_Mlinks lab=BLB}
C {devices/lab_pin.sym} 320 -560 0 1 {name=l_Mlinkb lab=VSS}
T {3/0.15 nf=2: link, sets the 5/3 split; wider lets the half-SNM cell flip at 3/5} 360 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -560 0 0 {name=Mfol
L=0.15
W=60
nf=12
mult=1
ad=8.7
pd=63.48
as=10.15
ps=74.06
nrd=0.0048 nrs=0.0048
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 660 -590 0 1 {name=l_Mfold lab=BL}
C {devices/lab_pin.sym} 620 -560 0 0 {name=l_Mfolg lab=WDG}
C {devices/lab_pin.sym} 660 -530 0 1 {name=l_Mfols lab=VDD}
C {devices/lab_pin.sym} 660 -560 0 1 {name=l_Mfolb lab=VSS}
T {60/0.15 nf=12: follower from VDD, the width that starts the level above the window at sf_cold and keeps it stiff when a cell flips} 700 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -560 0 0 {name=Mfor
L=0.15
W=60
nf=12
mult=1
ad=8.7
pd=63.48
as=10.15
ps=74.06
nrd=0.0048 nrs=0.0048
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1000 -590 0 1 {name=l_Mford lab=BLB}
C {devices/lab_pin.sym} 960 -560 0 0 {name=l_Mforg lab=WDG}
C {devices/lab_pin.sym} 1000 -530 0 1 {name=l_Mfors lab=VDD}
C {devices/lab_pin.sym} 1000 -560 0 1 {name=l_Mforb lab=VSS}
T {60/0.15 nf=12: as Mfol} 1040 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -560 0 0 {name=Menl
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1340 -590 0 1 {name=l_Menld lab=kl}
C {devices/lab_pin.sym} 1300 -560 0 0 {name=l_Menlg lab=WDB}
C {devices/lab_pin.sym} 1340 -530 0 1 {name=l_Menls lab=VDD}
C {devices/lab_pin.sym} 1340 -560 0 1 {name=l_Menlb lab=VDD}
T {4/0.15: keeper enable, off outside a test} 1380 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -340 0 0 {name=Mkl
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l_Mkld lab=BL}
C {devices/lab_pin.sym} 280 -340 0 0 {name=l_Mklg lab=BLB}
C {devices/lab_pin.sym} 320 -310 0 1 {name=l_Mkls lab=kl}
C {devices/lab_pin.sym} 320 -340 0 1 {name=l_Mklb lab=VDD}
T {2/0.15: cross-coupled keeper, holds the higher line when a cell flips} 360 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -340 0 0 {name=Menr
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 660 -370 0 1 {name=l_Menrd lab=kr}
C {devices/lab_pin.sym} 620 -340 0 0 {name=l_Menrg lab=WDB}
C {devices/lab_pin.sym} 660 -310 0 1 {name=l_Menrs lab=VDD}
C {devices/lab_pin.sym} 660 -340 0 1 {name=l_Menrb lab=VDD}
T {4/0.15: keeper enable, off outside a test} 700 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 -340 0 0 {name=Mkr
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1000 -370 0 1 {name=l_Mkrd lab=BLB}
C {devices/lab_pin.sym} 960 -340 0 0 {name=l_Mkrg lab=BL}
C {devices/lab_pin.sym} 1000 -310 0 1 {name=l_Mkrs lab=kr}
C {devices/lab_pin.sym} 1000 -340 0 1 {name=l_Mkrb lab=VDD}
T {2/0.15: cross-coupled keeper, as Mkl} 1040 -300 0 0 0.2 0.2 {}
