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
C {devices/iopin.sym} 40 -440 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 40 -400 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -560 0 0 {name=Mlink
L=0.15
W=6
nf=2
mult=1
ad=0.87
pd=6.58
as=1.74
ps=13.16
nrd=0.0483 nrs=0.0483
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 -590 0 1 {name=l1 lab=BL}
C {devices/lab_pin.sym} 280 -560 0 0 {name=l2 lab=WD}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l3 lab=BLB}
C {devices/lab_pin.sym} 320 -560 0 1 {name=l4 lab=VSS}
T {6/0.15 nf=2: sets the 5/3 split, about 50 mV at tt} 360 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -560 0 0 {name=Mfol
L=0.15
W=15.5
nf=4
mult=1
ad=2.2475
pd=16.66
as=3.3712
ps=24.99
nrd=0.0187 nrs=0.0187
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 660 -590 0 1 {name=l5 lab=BL}
C {devices/lab_pin.sym} 620 -560 0 0 {name=l6 lab=WD}
C {devices/lab_pin.sym} 660 -530 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 660 -560 0 1 {name=l8 lab=VSS}
T {15.5/0.15 nf=4: follower holds the linked pair near the cell trip against 8 open cells, sets the screen threshold} 700 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -560 0 0 {name=Mfor
L=0.15
W=15.5
nf=4
mult=1
ad=2.2475
pd=16.66
as=3.3712
ps=24.99
nrd=0.0187 nrs=0.0187
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1000 -590 0 1 {name=l9 lab=BLB}
C {devices/lab_pin.sym} 960 -560 0 0 {name=l10 lab=WD}
C {devices/lab_pin.sym} 1000 -530 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 1000 -560 0 1 {name=l12 lab=VSS}
T {15.5/0.15 nf=4: follower holds the linked pair near the cell trip against 8 open cells, sets the screen threshold} 1040 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -560 0 0 {name=Menl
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
C {devices/lab_pin.sym} 1340 -530 0 1 {name=l13 lab=kl}
C {devices/lab_pin.sym} 1300 -560 0 0 {name=l14 lab=WDB}
C {devices/lab_pin.sym} 1340 -590 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1340 -560 0 1 {name=l16 lab=VDD}
T {2/0.15: keeper enable} 1380 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -340 0 0 {name=Mkl
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 -310 0 1 {name=l17 lab=BL}
C {devices/lab_pin.sym} 280 -340 0 0 {name=l18 lab=BLB}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l19 lab=kl}
C {devices/lab_pin.sym} 320 -340 0 1 {name=l20 lab=VDD}
T {1/0.15: cross-coupled keeper, small to keep the 5/3 split} 360 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -340 0 0 {name=Menr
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
C {devices/lab_pin.sym} 660 -310 0 1 {name=l21 lab=kr}
C {devices/lab_pin.sym} 620 -340 0 0 {name=l22 lab=WDB}
C {devices/lab_pin.sym} 660 -370 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 660 -340 0 1 {name=l24 lab=VDD}
T {2/0.15: keeper enable} 700 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 -340 0 0 {name=Mkr
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1000 -310 0 1 {name=l25 lab=BLB}
C {devices/lab_pin.sym} 960 -340 0 0 {name=l26 lab=BL}
C {devices/lab_pin.sym} 1000 -370 0 1 {name=l27 lab=kr}
C {devices/lab_pin.sym} 1000 -340 0 1 {name=l28 lab=VDD}
T {1/0.15: cross-coupled keeper, small to keep the 5/3 split} 1040 -300 0 0 0.2 0.2 {}
