v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -600 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} 40 -560 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} 40 -520 0 0 {name=p3 lab=DIN}
C {devices/ipin.sym} 40 -480 0 0 {name=p4 lab=WEN}
C {devices/iopin.sym} 40 -440 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 40 -400 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -560 0 0 {name=Mip
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l1 lab=dinb}
C {devices/lab_pin.sym} 280 -560 0 0 {name=l2 lab=DIN}
C {devices/lab_pin.sym} 320 -590 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 320 -560 0 1 {name=l4 lab=VDD}
T {0.84/0.15: local data inverter} 360 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -560 0 0 {name=Min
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 660 -590 0 1 {name=l5 lab=dinb}
C {devices/lab_pin.sym} 620 -560 0 0 {name=l6 lab=DIN}
C {devices/lab_pin.sym} 660 -530 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 660 -560 0 1 {name=l8 lab=VSS}
T {0.42/0.15: local data inverter} 700 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -560 0 0 {name=Mbl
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1000 -590 0 1 {name=l9 lab=BL}
C {devices/lab_pin.sym} 960 -560 0 0 {name=l10 lab=WEN}
C {devices/lab_pin.sym} 1000 -530 0 1 {name=l11 lab=nbl}
C {devices/lab_pin.sym} 1000 -560 0 1 {name=l12 lab=VSS}
T {2/0.15: stack pulls BL under 0.2 V against the cell} 1040 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -560 0 0 {name=Mbld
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1340 -590 0 1 {name=l13 lab=nbl}
C {devices/lab_pin.sym} 1300 -560 0 0 {name=l14 lab=dinb}
C {devices/lab_pin.sym} 1340 -530 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1340 -560 0 1 {name=l16 lab=VSS}
T {2/0.15: stack pulls BL under 0.2 V against the cell} 1380 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -340 0 0 {name=Mblb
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l17 lab=BLB}
C {devices/lab_pin.sym} 280 -340 0 0 {name=l18 lab=WEN}
C {devices/lab_pin.sym} 320 -310 0 1 {name=l19 lab=nblb}
C {devices/lab_pin.sym} 320 -340 0 1 {name=l20 lab=VSS}
T {2/0.15: stack pulls BL under 0.2 V against the cell} 360 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -340 0 0 {name=Mblbd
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 660 -370 0 1 {name=l21 lab=nblb}
C {devices/lab_pin.sym} 620 -340 0 0 {name=l22 lab=DIN}
C {devices/lab_pin.sym} 660 -310 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 660 -340 0 1 {name=l24 lab=VSS}
T {2/0.15: stack pulls BL under 0.2 V against the cell} 700 -300 0 0 0.2 0.2 {}
