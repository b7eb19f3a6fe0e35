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
C {sky130_fd_pr/nfet_01v8.sym} 300 -560 0 0 {name=Mlinkn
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 -590 0 1 {name=l1 lab=BL}
C {devices/lab_pin.sym} 280 -560 0 0 {name=l2 lab=WD}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l3 lab=BLB}
C {devices/lab_pin.sym} 320 -560 0 1 {name=l4 lab=VSS}
T {1/0.15: link strength sets the test ratio gain} 360 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -560 0 0 {name=Menl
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
C {devices/lab_pin.sym} 660 -530 0 1 {name=l5 lab=kl}
C {devices/lab_pin.sym} 620 -560 0 0 {name=l6 lab=WDB}
C {devices/lab_pin.sym} 660 -590 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 660 -560 0 1 {name=l8 lab=VDD}
T {1/0.15: keeper enable, test only} 700 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 -560 0 0 {name=Mkl
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1000 -530 0 1 {name=l9 lab=BL}
C {devices/lab_pin.sym} 960 -560 0 0 {name=l10 lab=BLB}
C {devices/lab_pin.sym} 1000 -590 0 1 {name=l11 lab=kl}
C {devices/lab_pin.sym} 1000 -560 0 1 {name=l12 lab=VDD}
T {0.42/0.15: keeper, sets the test common mode} 1040 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -560 0 0 {name=Menr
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
C {devices/lab_pin.sym} 1340 -530 0 1 {name=l13 lab=kr}
C {devices/lab_pin.sym} 1300 -560 0 0 {name=l14 lab=WDB}
C {devices/lab_pin.sym} 1340 -590 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1340 -560 0 1 {name=l16 lab=VDD}
T {1/0.15: keeper enable, test only} 1380 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -340 0 0 {name=Mkr
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 -310 0 1 {name=l17 lab=BLB}
C {devices/lab_pin.sym} 280 -340 0 0 {name=l18 lab=BL}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l19 lab=kr}
C {devices/lab_pin.sym} 320 -340 0 1 {name=l20 lab=VDD}
T {0.42/0.15: keeper, sets the test common mode} 360 -300 0 0 0.2 0.2 {}
