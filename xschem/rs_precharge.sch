v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -600 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} 40 -560 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} 40 -520 0 0 {name=p3 lab=PCHB}
C {devices/iopin.sym} 40 -480 0 0 {name=p4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -560 0 0 {name=Mpbl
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
C {devices/lab_pin.sym} 320 -530 0 1 {name=l1 lab=BL}
C {devices/lab_pin.sym} 280 -560 0 0 {name=l2 lab=PCHB}
C {devices/lab_pin.sym} 320 -590 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 320 -560 0 1 {name=l4 lab=VDD}
T {1/0.15: restores a written line in 1 ns} 360 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -560 0 0 {name=Mpblb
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
C {devices/lab_pin.sym} 660 -530 0 1 {name=l5 lab=BLB}
C {devices/lab_pin.sym} 620 -560 0 0 {name=l6 lab=PCHB}
C {devices/lab_pin.sym} 660 -590 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 660 -560 0 1 {name=l8 lab=VDD}
T {1/0.15: restores a written line in 1 ns} 700 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 -560 0 0 {name=Meq
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1000 -530 0 1 {name=l9 lab=BL}
C {devices/lab_pin.sym} 960 -560 0 0 {name=l10 lab=PCHB}
C {devices/lab_pin.sym} 1000 -590 0 1 {name=l11 lab=BLB}
C {devices/lab_pin.sym} 1000 -560 0 1 {name=l12 lab=VDD}
T {0.5/0.15: equaliser} 1040 -520 0 0 0.2 0.2 {}
