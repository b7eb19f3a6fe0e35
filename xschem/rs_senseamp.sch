v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -600 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} 40 -560 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} 40 -520 0 0 {name=p3 lab=SAE}
C {devices/opin.sym} 40 -480 0 0 {name=p4 lab=SAO}
C {devices/opin.sym} 40 -440 0 0 {name=p5 lab=SAOB}
C {devices/iopin.sym} 40 -400 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 40 -360 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -560 0 0 {name=Misol
L=0.15
W=0.6
nf=1
mult=1
ad=0.174
pd=1.78
as=0.174
ps=1.78
nrd=0.4833 nrs=0.4833
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l1 lab=st}
C {devices/lab_pin.sym} 280 -560 0 0 {name=l2 lab=SAE}
C {devices/lab_pin.sym} 320 -590 0 1 {name=l3 lab=BL}
C {devices/lab_pin.sym} 320 -560 0 1 {name=l4 lab=VDD}
T {0.6/0.15: isolation, opens as SAE rises} 360 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -560 0 0 {name=Misor
L=0.15
W=0.6
nf=1
mult=1
ad=0.174
pd=1.78
as=0.174
ps=1.78
nrd=0.4833 nrs=0.4833
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 660 -530 0 1 {name=l5 lab=sc}
C {devices/lab_pin.sym} 620 -560 0 0 {name=l6 lab=SAE}
C {devices/lab_pin.sym} 660 -590 0 1 {name=l7 lab=BLB}
C {devices/lab_pin.sym} 660 -560 0 1 {name=l8 lab=VDD}
T {0.6/0.15: isolation, opens as SAE rises} 700 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 -560 0 0 {name=Mpl
L=0.25
W=0.75
nf=1
mult=1
ad=0.2175
pd=2.08
as=0.2175
ps=2.08
nrd=0.3867 nrs=0.3867
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1000 -530 0 1 {name=l9 lab=st}
C {devices/lab_pin.sym} 960 -560 0 0 {name=l10 lab=sc}
C {devices/lab_pin.sym} 1000 -590 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 1000 -560 0 1 {name=l12 lab=VDD}
T {0.75/0.25: latch load, matched with the pair} 1040 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -560 0 0 {name=Mpr
L=0.25
W=0.75
nf=1
mult=1
ad=0.2175
pd=2.08
as=0.2175
ps=2.08
nrd=0.3867 nrs=0.3867
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1340 -530 0 1 {name=l13 lab=sc}
C {devices/lab_pin.sym} 1300 -560 0 0 {name=l14 lab=st}
C {devices/lab_pin.sym} 1340 -590 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1340 -560 0 1 {name=l16 lab=VDD}
T {0.75/0.25: latch load, matched with the pair} 1380 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -340 0 0 {name=Mnl
L=0.25
W=1.5
nf=1
mult=1
ad=0.435
pd=3.58
as=0.435
ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l17 lab=st}
C {devices/lab_pin.sym} 280 -340 0 0 {name=l18 lab=sc}
C {devices/lab_pin.sym} 320 -310 0 1 {name=l19 lab=tail}
C {devices/lab_pin.sym} 320 -340 0 1 {name=l20 lab=VSS}
T {1.5/0.25: latch pair, offset sigma near 13 mV} 360 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -340 0 0 {name=Mnr
L=0.25
W=1.5
nf=1
mult=1
ad=0.435
pd=3.58
as=0.435
ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 660 -370 0 1 {name=l21 lab=sc}
C {devices/lab_pin.sym} 620 -340 0 0 {name=l22 lab=st}
C {devices/lab_pin.sym} 660 -310 0 1 {name=l23 lab=tail}
C {devices/lab_pin.sym} 660 -340 0 1 {name=l24 lab=VSS}
T {1.5/0.25: latch pair, offset sigma near 13 mV} 700 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -340 0 0 {name=Mtail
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
C {devices/lab_pin.sym} 1000 -370 0 1 {name=l25 lab=tail}
C {devices/lab_pin.sym} 960 -340 0 0 {name=l26 lab=SAE}
C {devices/lab_pin.sym} 1000 -310 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1000 -340 0 1 {name=l28 lab=VSS}
T {2/0.15: tail, resolves in 0.2 ns} 1040 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -340 0 0 {name=Mitp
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
C {devices/lab_pin.sym} 1340 -310 0 1 {name=l29 lab=stb}
C {devices/lab_pin.sym} 1300 -340 0 0 {name=l30 lab=st}
C {devices/lab_pin.sym} 1340 -370 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1340 -340 0 1 {name=l32 lab=VDD}
T {0.42/0.15: small, loads the latch node} 1380 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -120 0 0 {name=Mitn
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
C {devices/lab_pin.sym} 320 -150 0 1 {name=l33 lab=stb}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l34 lab=st}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l36 lab=VSS}
T {0.42/0.15: small, loads the latch node} 360 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -120 0 0 {name=Micp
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
C {devices/lab_pin.sym} 660 -90 0 1 {name=l37 lab=scb}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l38 lab=sc}
C {devices/lab_pin.sym} 660 -150 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 660 -120 0 1 {name=l40 lab=VDD}
T {0.42/0.15: small, loads the latch node} 700 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -120 0 0 {name=Micn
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
C {devices/lab_pin.sym} 1000 -150 0 1 {name=l41 lab=scb}
C {devices/lab_pin.sym} 960 -120 0 0 {name=l42 lab=sc}
C {devices/lab_pin.sym} 1000 -90 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1000 -120 0 1 {name=l44 lab=VSS}
T {0.42/0.15: small, loads the latch node} 1040 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -120 0 0 {name=Mop1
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
C {devices/lab_pin.sym} 1340 -90 0 1 {name=l45 lab=SAO}
C {devices/lab_pin.sym} 1300 -120 0 0 {name=l46 lab=SAE}
C {devices/lab_pin.sym} 1340 -150 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1340 -120 0 1 {name=l48 lab=VDD}
T {0.84/0.15: gate holds SAO high} 1380 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=Mop2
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
C {devices/lab_pin.sym} 320 130 0 1 {name=l49 lab=SAO}
C {devices/lab_pin.sym} 280 100 0 0 {name=l50 lab=stb}
C {devices/lab_pin.sym} 320 70 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 320 100 0 1 {name=l52 lab=VDD}
T {0.84/0.15: NAND2 pull-up} 360 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 100 0 0 {name=Mon1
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 660 70 0 1 {name=l53 lab=SAO}
C {devices/lab_pin.sym} 620 100 0 0 {name=l54 lab=stb}
C {devices/lab_pin.sym} 660 130 0 1 {name=l55 lab=xo}
C {devices/lab_pin.sym} 660 100 0 1 {name=l56 lab=VSS}
T {0.84/0.15: NAND2 stack} 700 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 100 0 0 {name=Mon2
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1000 70 0 1 {name=l57 lab=xo}
C {devices/lab_pin.sym} 960 100 0 0 {name=l58 lab=SAE}
C {devices/lab_pin.sym} 1000 130 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1000 100 0 1 {name=l60 lab=VSS}
T {0.84/0.15: NAND2 stack} 1040 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 100 0 0 {name=Mobp1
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
C {devices/lab_pin.sym} 1340 130 0 1 {name=l61 lab=SAOB}
C {devices/lab_pin.sym} 1300 100 0 0 {name=l62 lab=SAE}
C {devices/lab_pin.sym} 1340 70 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 1340 100 0 1 {name=l64 lab=VDD}
T {0.84/0.15: gate holds SAOB high} 1380 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 320 0 0 {name=Mobp2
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
C {devices/lab_pin.sym} 320 350 0 1 {name=l65 lab=SAOB}
C {devices/lab_pin.sym} 280 320 0 0 {name=l66 lab=scb}
C {devices/lab_pin.sym} 320 290 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 320 320 0 1 {name=l68 lab=VDD}
T {0.84/0.15: NAND2 pull-up} 360 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 320 0 0 {name=Mobn1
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 660 290 0 1 {name=l69 lab=SAOB}
C {devices/lab_pin.sym} 620 320 0 0 {name=l70 lab=scb}
C {devices/lab_pin.sym} 660 350 0 1 {name=l71 lab=xob}
C {devices/lab_pin.sym} 660 320 0 1 {name=l72 lab=VSS}
T {0.84/0.15: NAND2 stack} 700 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 320 0 0 {name=Mobn2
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1000 290 0 1 {name=l73 lab=xob}
C {devices/lab_pin.sym} 960 320 0 0 {name=l74 lab=SAE}
C {devices/lab_pin.sym} 1000 350 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1000 320 0 1 {name=l76 lab=VSS}
T {0.84/0.15: NAND2 stack} 1040 360 0 0 0.2 0.2 {}
