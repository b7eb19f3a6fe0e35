v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -600 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} 40 -560 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} 40 -520 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} 40 -480 0 0 {name=p4 lab=VVDD}
C {devices/iopin.sym} 40 -440 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -560 0 0 {name=Mpul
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
C {devices/lab_pin.sym} 320 -530 0 1 {name=l1 lab=q}
C {devices/lab_pin.sym} 280 -560 0 0 {name=l2 lab=qb}
C {devices/lab_pin.sym} 320 -590 0 1 {name=l3 lab=VVDD}
C {devices/lab_pin.sym} 320 -560 0 1 {name=l4 lab=VVDD}
T {0.42/0.15: minimum pull-up, easy write} 360 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -560 0 0 {name=Mpdl
L=0.15
W=1.4
nf=1
mult=1
ad=0.406
pd=3.38
as=0.406
ps=3.38
nrd=0.2071 nrs=0.2071
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 660 -590 0 1 {name=l5 lab=q}
C {devices/lab_pin.sym} 620 -560 0 0 {name=l6 lab=qb}
C {devices/lab_pin.sym} 660 -530 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 660 -560 0 1 {name=l8 lab=VSS}
T {1.4/0.15: cell ratio 2, read SNM sigma under 4%} 700 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -560 0 0 {name=Maxl
L=0.15
W=0.7
nf=1
mult=1
ad=0.203
pd=1.98
as=0.203
ps=1.98
nrd=0.4143 nrs=0.4143
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1000 -590 0 1 {name=l9 lab=BL}
C {devices/lab_pin.sym} 960 -560 0 0 {name=l10 lab=WL}
C {devices/lab_pin.sym} 1000 -530 0 1 {name=l11 lab=q}
C {devices/lab_pin.sym} 1000 -560 0 1 {name=l12 lab=VSS}
T {0.7/0.15: read current against pull-down} 1040 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -560 0 0 {name=Mpur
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
C {devices/lab_pin.sym} 1340 -530 0 1 {name=l13 lab=qb}
C {devices/lab_pin.sym} 1300 -560 0 0 {name=l14 lab=q}
C {devices/lab_pin.sym} 1340 -590 0 1 {name=l15 lab=VVDD}
C {devices/lab_pin.sym} 1340 -560 0 1 {name=l16 lab=VVDD}
T {0.42/0.15: minimum pull-up, easy write} 1380 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -340 0 0 {name=Mpdr
L=0.15
W=1.4
nf=1
mult=1
ad=0.406
pd=3.38
as=0.406
ps=3.38
nrd=0.2071 nrs=0.2071
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l17 lab=qb}
C {devices/lab_pin.sym} 280 -340 0 0 {name=l18 lab=q}
C {devices/lab_pin.sym} 320 -310 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 320 -340 0 1 {name=l20 lab=VSS}
T {1.4/0.15: cell ratio 2, read SNM sigma under 4%} 360 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -340 0 0 {name=Maxr
L=0.15
W=0.7
nf=1
mult=1
ad=0.203
pd=1.98
as=0.203
ps=1.98
nrd=0.4143 nrs=0.4143
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 660 -370 0 1 {name=l21 lab=BLB}
C {devices/lab_pin.sym} 620 -340 0 0 {name=l22 lab=WL}
C {devices/lab_pin.sym} 660 -310 0 1 {name=l23 lab=qb}
C {devices/lab_pin.sym} 660 -340 0 1 {name=l24 lab=VSS}
T {0.7/0.15: read current against pull-down} 700 -300 0 0 0.2 0.2 {}
