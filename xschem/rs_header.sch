v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -1000 0 0 {name=p1 lab=VDDM}
C {devices/iopin.sym} 40 -960 0 0 {name=p2 lab=VVDD}
C {devices/ipin.sym} 40 -920 0 0 {name=p3 lab=PD}
C {devices/ipin.sym} 40 -880 0 0 {name=p4 lab=TRIM0}
C {devices/ipin.sym} 40 -840 0 0 {name=p5 lab=TRIM1}
C {devices/ipin.sym} 40 -800 0 0 {name=p6 lab=TRIM2}
C {devices/opin.sym} 40 -760 0 0 {name=p7 lab=RDY}
C {devices/iopin.sym} 40 -720 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} 40 -680 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -1000 0 0 {name=Mpdin
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 -1030 0 1 {name=l1 lab=pdb}
C {devices/lab_pin.sym} 280 -1000 0 0 {name=l2 lab=PD}
C {devices/lab_pin.sym} 320 -970 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 320 -1000 0 1 {name=l4 lab=VSS}
T {n 1/0.15, p 2/0.25: predriver, p at L=0.25 for leakage} 360 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 -1000 0 0 {name=Mpdip
L=0.25
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 700 -1030 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 660 -1000 0 0 {name=l6 lab=PD}
C {devices/lab_pin.sym} 700 -970 0 1 {name=l7 lab=pdb}
C {devices/lab_pin.sym} 700 -1000 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -1000 0 0 {name=Mhgdn
L=0.15
W=10
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1080 -1030 0 1 {name=l9 lab=hg}
C {devices/lab_pin.sym} 1040 -1000 0 0 {name=l10 lab=pdb}
C {devices/lab_pin.sym} 1080 -970 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1080 -1000 0 1 {name=l12 lab=VSS}
T {n 10/0.15, p 20/0.25: about 1 ns into the 3 pF header gate} 1120 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -1000 0 0 {name=Mhgdp
L=0.25
W=20
nf=1
mult=1
ad=5.8
pd=40.58
as=5.8
ps=40.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 -1030 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1420 -1000 0 0 {name=l14 lab=pdb}
C {devices/lab_pin.sym} 1460 -970 0 1 {name=l15 lab=hg}
C {devices/lab_pin.sym} 1460 -1000 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -1000 0 0 {name=MH0
L=0.25
W=100
nf=1
mult=1
ad=29.0
pd=200.58
as=29.0
ps=200.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1840 -1030 0 1 {name=l17 lab=VDDM}
C {devices/lab_pin.sym} 1800 -1000 0 0 {name=l18 lab=hg}
C {devices/lab_pin.sym} 1840 -970 0 1 {name=l19 lab=VVDD}
C {devices/lab_pin.sym} 1840 -1000 0 1 {name=l20 lab=VDDM}
T {MH0-MH9 100/0.25 each: 4.5 ohm at ff_hot for the 7.5 mA test pulse; L=0.25 leaks 0.14 nA there, L=0.15 would leak 6 uA} 1880 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -1000 0 0 {name=MH1
L=0.25
W=100
nf=1
mult=1
ad=29.0
pd=200.58
as=29.0
ps=200.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2220 -1030 0 1 {name=l21 lab=VDDM}
C {devices/lab_pin.sym} 2180 -1000 0 0 {name=l22 lab=hg}
C {devices/lab_pin.sym} 2220 -970 0 1 {name=l23 lab=VVDD}
C {devices/lab_pin.sym} 2220 -1000 0 1 {name=l24 lab=VDDM}
C {sky130_fd_pr/pfet_01v8.sym} 2580 -1000 0 0 {name=MH2
L=0.25
W=100
nf=1
mult=1
ad=29.0
pd=200.58
as=29.0
ps=200.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2600 -1030 0 1 {name=l25 lab=VDDM}
C {devices/lab_pin.sym} 2560 -1000 0 0 {name=l26 lab=hg}
C {devices/lab_pin.sym} 2600 -970 0 1 {name=l27 lab=VVDD}
C {devices/lab_pin.sym} 2600 -1000 0 1 {name=l28 lab=VDDM}
C {sky130_fd_pr/pfet_01v8.sym} 2960 -1000 0 0 {name=MH3
L=0.25
W=100
nf=1
mult=1
ad=29.0
pd=200.58
as=29.0
ps=200.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2980 -1030 0 1 {name=l29 lab=VDDM}
C {devices/lab_pin.sym} 2940 -1000 0 0 {name=l30 lab=hg}
C {devices/lab_pin.sym} 2980 -970 0 1 {name=l31 lab=VVDD}
C {devices/lab_pin.sym} 2980 -1000 0 1 {name=l32 lab=VDDM}
C {sky130_fd_pr/pfet_01v8.sym} 300 -800 0 0 {name=MH4
L=0.25
W=100
nf=1
mult=1
ad=29.0
pd=200.58
as=29.0
ps=200.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 -830 0 1 {name=l33 lab=VDDM}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l34 lab=hg}
C {devices/lab_pin.sym} 320 -770 0 1 {name=l35 lab=VVDD}
C {devices/lab_pin.sym} 320 -800 0 1 {name=l36 lab=VDDM}
C {sky130_fd_pr/pfet_01v8.sym} 680 -800 0 0 {name=MH5
L=0.25
W=100
nf=1
mult=1
ad=29.0
pd=200.58
as=29.0
ps=200.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 700 -830 0 1 {name=l37 lab=VDDM}
C {devices/lab_pin.sym} 660 -800 0 0 {name=l38 lab=hg}
C {devices/lab_pin.sym} 700 -770 0 1 {name=l39 lab=VVDD}
C {devices/lab_pin.sym} 700 -800 0 1 {name=l40 lab=VDDM}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -800 0 0 {name=MH6
L=0.25
W=100
nf=1
mult=1
ad=29.0
pd=200.58
as=29.0
ps=200.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1080 -830 0 1 {name=l41 lab=VDDM}
C {devices/lab_pin.sym} 1040 -800 0 0 {name=l42 lab=hg}
C {devices/lab_pin.sym} 1080 -770 0 1 {name=l43 lab=VVDD}
C {devices/lab_pin.sym} 1080 -800 0 1 {name=l44 lab=VDDM}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -800 0 0 {name=MH7
L=0.25
W=100
nf=1
mult=1
ad=29.0
pd=200.58
as=29.0
ps=200.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 -830 0 1 {name=l45 lab=VDDM}
C {devices/lab_pin.sym} 1420 -800 0 0 {name=l46 lab=hg}
C {devices/lab_pin.sym} 1460 -770 0 1 {name=l47 lab=VVDD}
C {devices/lab_pin.sym} 1460 -800 0 1 {name=l48 lab=VDDM}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -800 0 0 {name=MH8
L=0.25
W=100
nf=1
mult=1
ad=29.0
pd=200.58
as=29.0
ps=200.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1840 -830 0 1 {name=l49 lab=VDDM}
C {devices/lab_pin.sym} 1800 -800 0 0 {name=l50 lab=hg}
C {devices/lab_pin.sym} 1840 -770 0 1 {name=l51 lab=VVDD}
C {devices/lab_pin.sym} 1840 -800 0 1 {name=l52 lab=VDDM}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -800 0 0 {name=MH9
L=0.25
W=100
nf=1
mult=1
ad=29.0
pd=200.58
as=29.0
ps=200.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2220 -830 0 1 {name=l53 lab=VDDM}
C {devices/lab_pin.sym} 2180 -800 0 0 {name=l54 lab=hg}
C {devices/lab_pin.sym} 2220 -770 0 1 {name=l55 lab=VVDD}
C {devices/lab_pin.sym} 2220 -800 0 1 {name=l56 lab=VDDM}
C {sky130_fd_pr/pfet_01v8.sym} 2580 -800 0 0 {name=MP1
L=4
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2600 -830 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 2560 -800 0 0 {name=l58 lab=pb}
C {devices/lab_pin.sym} 2600 -770 0 1 {name=l59 lab=pb}
C {devices/lab_pin.sym} 2600 -800 0 1 {name=l60 lab=VDD}
T {MP1-MP3 1/4: mirror, long L for output resistance at 9 nA} 2640 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2960 -800 0 0 {name=MP2
L=4
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2980 -830 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 2940 -800 0 0 {name=l62 lab=pb}
C {devices/lab_pin.sym} 2980 -770 0 1 {name=l63 lab=nb}
C {devices/lab_pin.sym} 2980 -800 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=MP3
L=4
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l66 lab=pb}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l67 lab=ref}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 680 -600 0 0 {name=MN1
L=2
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 700 -630 0 1 {name=l69 lab=nb}
C {devices/lab_pin.sym} 660 -600 0 0 {name=l70 lab=nb}
C {devices/lab_pin.sym} 700 -570 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 700 -600 0 1 {name=l72 lab=VSS}
T {1/2: weak inversion at 9 nA} 740 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -600 0 0 {name=MN2
L=2
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1080 -630 0 1 {name=l73 lab=pb}
C {devices/lab_pin.sym} 1040 -600 0 0 {name=l74 lab=nb}
C {devices/lab_pin.sym} 1080 -570 0 1 {name=l75 lab=r0}
C {devices/lab_pin.sym} 1080 -600 0 1 {name=l76 lab=VSS}
T {2/2: ratio 2 to MN1 puts nVt ln2 across the MR chain} 1120 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -600 0 0 {name=MR0
L=15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 -630 0 1 {name=l77 lab=r0}
C {devices/lab_pin.sym} 1420 -600 0 0 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 1460 -570 0 1 {name=l79 lab=r1}
C {devices/lab_pin.sym} 1460 -600 0 1 {name=l80 lab=VSS}
T {MR0-MR19 0.42/15 each, gate at VDD: triode chain of about 3 Mohm, sets 9 nA} 1500 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -600 0 0 {name=MR1
L=15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1840 -630 0 1 {name=l81 lab=r1}
C {devices/lab_pin.sym} 1800 -600 0 0 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 1840 -570 0 1 {name=l83 lab=r2}
C {devices/lab_pin.sym} 1840 -600 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -600 0 0 {name=MR2
L=15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2220 -630 0 1 {name=l85 lab=r2}
C {devices/lab_pin.sym} 2180 -600 0 0 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 2220 -570 0 1 {name=l87 lab=r3}
C {devices/lab_pin.sym} 2220 -600 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2580 -600 0 0 {name=MR3
L=15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2600 -630 0 1 {name=l89 lab=r3}
C {devices/lab_pin.sym} 2560 -600 0 0 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 2600 -570 0 1 {name=l91 lab=r4}
C {devices/lab_pin.sym} 2600 -600 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2960 -600 0 0 {name=MR4
L=15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2980 -630 0 1 {name=l93 lab=r4}
C {devices/lab_pin.sym} 2940 -600 0 0 {name=l94 lab=VDD}
C {devices/lab_pin.sym} 2980 -570 0 1 {name=l95 lab=r5}
C {devices/lab_pin.sym} 2980 -600 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=MR5
L=15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l97 lab=r5}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l98 lab=VDD}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l99 lab=r6}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 -400 0 0 {name=MR6
L=15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 700 -430 0 1 {name=l101 lab=r6}
C {devices/lab_pin.sym} 660 -400 0 0 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 700 -370 0 1 {name=l103 lab=r7}
C {devices/lab_pin.sym} 700 -400 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -400 0 0 {name=MR7
L=15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1080 -430 0 1 {name=l105 lab=r7}
C {devices/lab_pin.sym} 1040 -400 0 0 {name=l106 lab=VDD}
C {devices/lab_pin.sym} 1080 -370 0 1 {name=l107 lab=r8}
C {devices/lab_pin.sym} 1080 -400 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -400 0 0 {name=MR8
L=15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 -430 0 1 {name=l109 lab=r8}
C {devices/lab_pin.sym} 1420 -400 0 0 {name=l110 lab=VDD}
C {devices/lab_pin.sym} 1460 -370 0 1 {name=l111 lab=r9}
C {devices/lab_pin.sym} 1460 -400 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -400 0 0 {name=MR9
L=15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1840 -430 0 1 {name=l113 lab=r9}
C {devices/lab_pin.sym} 1800 -400 0 0 {name=l114 lab=VDD}
C {devices/lab_pin.sym} 1840 -370 0 1 {name=l115 lab=r10}
C {devices/lab_pin.sym} 1840 -400 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -400 0 0 {name=MR10
L=15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2220 -430 0 1 {name=l117 lab=r10}
C {devices/lab_pin.sym} 2180 -400 0 0 {name=l118 lab=VDD}
C {devices/lab_pin.sym} 2220 -370 0 1 {name=l119 lab=r11}
C {devices/lab_pin.sym} 2220 -400 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2580 -400 0 0 {name=MR11
L=15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2600 -430 0 1 {name=l121 lab=r11}
C {devices/lab_pin.sym} 2560 -400 0 0 {name=l122 lab=VDD}
C {devices/lab_pin.sym} 2600 -370 0 1 {name=l123 lab=r12}
C {devices/lab_pin.sym} 2600 -400 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2960 -400 0 0 {name=MR12
L=15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2980 -430 0 1 {name=l125 lab=r12}
C {devices/lab_pin.sym} 2940 -400 0 0 {name=l126 lab=VDD}
C {devices/lab_pin.sym} 2980 -370 0 1 {name=l127 lab=r13}
C {devices/lab_pin.sym} 2980 -400 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=MR13
L=15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l129 lab=r13}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l130 lab=VDD}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l131 lab=r14}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 -200 0 0 {name=MR14
L=15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 700 -230 0 1 {name=l133 lab=r14}
C {devices/lab_pin.sym} 660 -200 0 0 {name=l134 lab=VDD}
C {devices/lab_pin.sym} 700 -170 0 1 {name=l135 lab=r15}
C {devices/lab_pin.sym} 700 -200 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -200 0 0 {name=MR15
L=15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1080 -230 0 1 {name=l137 lab=r15}
C {devices/lab_pin.sym} 1040 -200 0 0 {name=l138 lab=VDD}
C {devices/lab_pin.sym} 1080 -170 0 1 {name=l139 lab=r16}
C {devices/lab_pin.sym} 1080 -200 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -200 0 0 {name=MR16
L=15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 -230 0 1 {name=l141 lab=r16}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l142 lab=VDD}
C {devices/lab_pin.sym} 1460 -170 0 1 {name=l143 lab=r17}
C {devices/lab_pin.sym} 1460 -200 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -200 0 0 {name=MR17
L=15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1840 -230 0 1 {name=l145 lab=r17}
C {devices/lab_pin.sym} 1800 -200 0 0 {name=l146 lab=VDD}
C {devices/lab_pin.sym} 1840 -170 0 1 {name=l147 lab=r18}
C {devices/lab_pin.sym} 1840 -200 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -200 0 0 {name=MR18
L=15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2220 -230 0 1 {name=l149 lab=r18}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l150 lab=VDD}
C {devices/lab_pin.sym} 2220 -170 0 1 {name=l151 lab=r19}
C {devices/lab_pin.sym} 2220 -200 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2580 -200 0 0 {name=MR19
L=15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2600 -230 0 1 {name=l153 lab=r19}
C {devices/lab_pin.sym} 2560 -200 0 0 {name=l154 lab=VDD}
C {devices/lab_pin.sym} 2600 -170 0 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 2600 -200 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2960 -200 0 0 {name=MST
L=2
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2980 -230 0 1 {name=l157 lab=pb}
C {devices/lab_pin.sym} 2940 -200 0 0 {name=l158 lab=ref}
C {devices/lab_pin.sym} 2980 -170 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 2980 -200 0 1 {name=l160 lab=VDD}
T {0.42/2: pulls pb down while ref is low, off once the stack is up} 3020 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MIt0n
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l161 lab=tb0}
C {devices/lab_pin.sym} 280 0 0 0 {name=l162 lab=TRIM0}
C {devices/lab_pin.sym} 320 30 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l164 lab=VSS}
T {minimum inverter} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 0 0 0 {name=MIt0p
L=0.25
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l165 lab=VDD}
C {devices/lab_pin.sym} 660 0 0 0 {name=l166 lab=TRIM0}
C {devices/lab_pin.sym} 700 30 0 1 {name=l167 lab=tb0}
C {devices/lab_pin.sym} 700 0 0 1 {name=l168 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1060 0 0 0 {name=MIt1n
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1080 -30 0 1 {name=l169 lab=tb1}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l170 lab=TRIM1}
C {devices/lab_pin.sym} 1080 30 0 1 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=MIt1p
L=0.25
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l173 lab=VDD}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l174 lab=TRIM1}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l175 lab=tb1}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l176 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=MIt2n
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1840 -30 0 1 {name=l177 lab=tb2}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l178 lab=TRIM2}
C {devices/lab_pin.sym} 1840 30 0 1 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 1840 0 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=MIt2p
L=0.25
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l181 lab=VDD}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l182 lab=TRIM2}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l183 lab=tb2}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l184 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2580 0 0 0 {name=MD0
L=1
W=5
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2600 -30 0 1 {name=l185 lab=ref}
C {devices/lab_pin.sym} 2560 0 0 0 {name=l186 lab=ref}
C {devices/lab_pin.sym} 2600 30 0 1 {name=l187 lab=s1}
C {devices/lab_pin.sym} 2600 0 0 1 {name=l188 lab=VSS}
T {MD0-MD2 5/1: weak-inversion diodes, three of them set the code 100 level} 2640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2960 0 0 0 {name=MDP0
L=1
W=7.5
nf=1
mult=1
ad=2.175
pd=15.58
as=2.175
ps=15.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2980 -30 0 1 {name=l189 lab=ref}
C {devices/lab_pin.sym} 2940 0 0 0 {name=l190 lab=g0}
C {devices/lab_pin.sym} 2980 30 0 1 {name=l191 lab=s1}
C {devices/lab_pin.sym} 2980 0 0 1 {name=l192 lab=VSS}
T {7.5/1: width ratio 2.5 to MD0, step of TRIM0} 3020 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MSP0
L=0.25
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=l193 lab=ref}
C {devices/lab_pin.sym} 280 200 0 0 {name=l194 lab=TRIM0}
C {devices/lab_pin.sym} 320 230 0 1 {name=l195 lab=g0}
C {devices/lab_pin.sym} 320 200 0 1 {name=l196 lab=VDD}
T {MSP, MSG, MSN: minimum switches, no DC current} 360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 200 0 0 {name=MSG0
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 700 170 0 1 {name=l197 lab=g0}
C {devices/lab_pin.sym} 660 200 0 0 {name=l198 lab=tb0}
C {devices/lab_pin.sym} 700 230 0 1 {name=l199 lab=ref}
C {devices/lab_pin.sym} 700 200 0 1 {name=l200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1060 200 0 0 {name=MSN0
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1080 170 0 1 {name=l201 lab=g0}
C {devices/lab_pin.sym} 1040 200 0 0 {name=l202 lab=TRIM0}
C {devices/lab_pin.sym} 1080 230 0 1 {name=l203 lab=s1}
C {devices/lab_pin.sym} 1080 200 0 1 {name=l204 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 200 0 0 {name=MD1
L=1
W=5
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 170 0 1 {name=l205 lab=s1}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l206 lab=s1}
C {devices/lab_pin.sym} 1460 230 0 1 {name=l207 lab=s0}
C {devices/lab_pin.sym} 1460 200 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1820 200 0 0 {name=MDP1
L=1
W=15.0
nf=1
mult=1
ad=4.35
pd=30.58
as=4.35
ps=30.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1840 170 0 1 {name=l209 lab=s1}
C {devices/lab_pin.sym} 1800 200 0 0 {name=l210 lab=g1}
C {devices/lab_pin.sym} 1840 230 0 1 {name=l211 lab=s0}
C {devices/lab_pin.sym} 1840 200 0 1 {name=l212 lab=VSS}
T {15/1: width ratio 4 to MD1, step of TRIM1} 1880 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=MSP1
L=0.25
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l213 lab=s1}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l214 lab=TRIM1}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l215 lab=g1}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l216 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2580 200 0 0 {name=MSG1
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2600 170 0 1 {name=l217 lab=g1}
C {devices/lab_pin.sym} 2560 200 0 0 {name=l218 lab=tb1}
C {devices/lab_pin.sym} 2600 230 0 1 {name=l219 lab=s1}
C {devices/lab_pin.sym} 2600 200 0 1 {name=l220 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2960 200 0 0 {name=MSN1
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2980 170 0 1 {name=l221 lab=g1}
C {devices/lab_pin.sym} 2940 200 0 0 {name=l222 lab=TRIM1}
C {devices/lab_pin.sym} 2980 230 0 1 {name=l223 lab=s0}
C {devices/lab_pin.sym} 2980 200 0 1 {name=l224 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MD2
L=1
W=5
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=l225 lab=s0}
C {devices/lab_pin.sym} 280 400 0 0 {name=l226 lab=s0}
C {devices/lab_pin.sym} 320 430 0 1 {name=l227 lab=VSS}
C {devices/lab_pin.sym} 320 400 0 1 {name=l228 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 400 0 0 {name=MDP2
L=1
W=42.5
nf=1
mult=1
ad=12.325
pd=85.58
as=12.325
ps=85.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 700 370 0 1 {name=l229 lab=s0}
C {devices/lab_pin.sym} 660 400 0 0 {name=l230 lab=g2}
C {devices/lab_pin.sym} 700 430 0 1 {name=l231 lab=VSS}
C {devices/lab_pin.sym} 700 400 0 1 {name=l232 lab=VSS}
T {42.5/1: width ratio 9.5 to MD2, step of TRIM2} 740 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 400 0 0 {name=MSP2
L=0.25
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1080 370 0 1 {name=l233 lab=s0}
C {devices/lab_pin.sym} 1040 400 0 0 {name=l234 lab=TRIM2}
C {devices/lab_pin.sym} 1080 430 0 1 {name=l235 lab=g2}
C {devices/lab_pin.sym} 1080 400 0 1 {name=l236 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1440 400 0 0 {name=MSG2
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 370 0 1 {name=l237 lab=g2}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l238 lab=tb2}
C {devices/lab_pin.sym} 1460 430 0 1 {name=l239 lab=s0}
C {devices/lab_pin.sym} 1460 400 0 1 {name=l240 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1820 400 0 0 {name=MSN2
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1840 370 0 1 {name=l241 lab=g2}
C {devices/lab_pin.sym} 1800 400 0 0 {name=l242 lab=TRIM2}
C {devices/lab_pin.sym} 1840 430 0 1 {name=l243 lab=VSS}
C {devices/lab_pin.sym} 1840 400 0 1 {name=l244 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=MF
L=1
W=200
nf=1
mult=1
ad=58.0
pd=400.58
as=58.0
ps=400.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2220 370 0 1 {name=l245 lab=VDDM}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l246 lab=ref}
C {devices/lab_pin.sym} 2220 430 0 1 {name=l247 lab=VVDD}
C {devices/lab_pin.sym} 2220 400 0 1 {name=l248 lab=VSS}
T {200/1: weak inversion from 0.5 nA to 0.4 uA of array leakage; L=1 for low DIBL from VDDM} 2260 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2580 400 0 0 {name=MCR
L=12
W=20
nf=1
mult=1
ad=5.8
pd=40.58
as=5.8
ps=40.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2600 370 0 1 {name=l249 lab=VSS}
C {devices/lab_pin.sym} 2560 400 0 0 {name=l250 lab=ref}
C {devices/lab_pin.sym} 2600 430 0 1 {name=l251 lab=VSS}
C {devices/lab_pin.sym} 2600 400 0 1 {name=l252 lab=VSS}
T {20/12, 2 pF: holds ref while the follower's channel charge is drawn on entry to power-down} 2640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2960 400 0 0 {name=MNenna
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2980 370 0 1 {name=l253 lab=en}
C {devices/lab_pin.sym} 2940 400 0 0 {name=l254 lab=PD}
C {devices/lab_pin.sym} 2980 430 0 1 {name=l255 lab=VSS}
C {devices/lab_pin.sym} 2980 400 0 1 {name=l256 lab=VSS}
T {NOR2 minimum, p at L=0.25} 3020 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MNennb
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l257 lab=en}
C {devices/lab_pin.sym} 280 600 0 0 {name=l258 lab=flag}
C {devices/lab_pin.sym} 320 630 0 1 {name=l259 lab=VSS}
C {devices/lab_pin.sym} 320 600 0 1 {name=l260 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 680 600 0 0 {name=MNenpa
L=0.25
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 700 570 0 1 {name=l261 lab=VDD}
C {devices/lab_pin.sym} 660 600 0 0 {name=l262 lab=PD}
C {devices/lab_pin.sym} 700 630 0 1 {name=l263 lab=mnen_s}
C {devices/lab_pin.sym} 700 600 0 1 {name=l264 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1060 600 0 0 {name=MNenpb
L=0.25
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1080 570 0 1 {name=l265 lab=mnen_s}
C {devices/lab_pin.sym} 1040 600 0 0 {name=l266 lab=flag}
C {devices/lab_pin.sym} 1080 630 0 1 {name=l267 lab=en}
C {devices/lab_pin.sym} 1080 600 0 1 {name=l268 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1440 600 0 0 {name=MIenn
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 570 0 1 {name=l269 lab=enb}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l270 lab=en}
C {devices/lab_pin.sym} 1460 630 0 1 {name=l271 lab=VSS}
C {devices/lab_pin.sym} 1460 600 0 1 {name=l272 lab=VSS}
T {minimum inverter} 1500 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 600 0 0 {name=MIenp
L=0.25
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1840 570 0 1 {name=l273 lab=VDD}
C {devices/lab_pin.sym} 1800 600 0 0 {name=l274 lab=en}
C {devices/lab_pin.sym} 1840 630 0 1 {name=l275 lab=enb}
C {devices/lab_pin.sym} 1840 600 0 1 {name=l276 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 600 0 0 {name=MDB
L=0.5
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2220 570 0 1 {name=l277 lab=VDDM}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l278 lab=dg}
C {devices/lab_pin.sym} 2220 630 0 1 {name=l279 lab=dg}
C {devices/lab_pin.sym} 2220 600 0 1 {name=l280 lab=VDDM}
T {2/0.5: reference side of the common-gate pair} 2260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2580 600 0 0 {name=MDA
L=0.5
W=6
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2600 570 0 1 {name=l281 lab=VVDD}
C {devices/lab_pin.sym} 2560 600 0 0 {name=l282 lab=dg}
C {devices/lab_pin.sym} 2600 630 0 1 {name=l283 lab=dout}
C {devices/lab_pin.sym} 2600 600 0 1 {name=l284 lab=VDDM}
T {6/0.5: ratio 3 to MDB puts the trip 30 to 70 mV below VDDM} 2640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2960 600 0 0 {name=MDS1
L=8
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2980 570 0 1 {name=l285 lab=dg}
C {devices/lab_pin.sym} 2940 600 0 0 {name=l286 lab=en}
C {devices/lab_pin.sym} 2980 630 0 1 {name=l287 lab=VSS}
C {devices/lab_pin.sym} 2980 600 0 1 {name=l288 lab=VSS}
T {MDS1-MDS2 0.42/8: about 4 uA sinks, on only while en} 3020 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MDS2
L=8
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 1 {name=l289 lab=dout}
C {devices/lab_pin.sym} 280 800 0 0 {name=l290 lab=en}
C {devices/lab_pin.sym} 320 830 0 1 {name=l291 lab=VSS}
C {devices/lab_pin.sym} 320 800 0 1 {name=l292 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 680 800 0 0 {name=MDGU
L=0.25
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 700 770 0 1 {name=l293 lab=VDDM}
C {devices/lab_pin.sym} 660 800 0 0 {name=l294 lab=en}
C {devices/lab_pin.sym} 700 830 0 1 {name=l295 lab=dg}
C {devices/lab_pin.sym} 700 800 0 1 {name=l296 lab=VDDM}
T {minimum: parks MDA and MDB off while disabled} 740 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 800 0 0 {name=MDOD
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1080 770 0 1 {name=l297 lab=dout}
C {devices/lab_pin.sym} 1040 800 0 0 {name=l298 lab=enb}
C {devices/lab_pin.sym} 1080 830 0 1 {name=l299 lab=VSS}
C {devices/lab_pin.sym} 1080 800 0 1 {name=l300 lab=VSS}
T {minimum: holds dout low while disabled} 1120 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 800 0 0 {name=MIs1n
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 770 0 1 {name=l301 lab=setb}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l302 lab=dout}
C {devices/lab_pin.sym} 1460 830 0 1 {name=l303 lab=VSS}
C {devices/lab_pin.sym} 1460 800 0 1 {name=l304 lab=VSS}
T {minimum inverter} 1500 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 800 0 0 {name=MIs1p
L=0.25
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1840 770 0 1 {name=l305 lab=VDD}
C {devices/lab_pin.sym} 1800 800 0 0 {name=l306 lab=dout}
C {devices/lab_pin.sym} 1840 830 0 1 {name=l307 lab=setb}
C {devices/lab_pin.sym} 1840 800 0 1 {name=l308 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 800 0 0 {name=MIs2n
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2220 770 0 1 {name=l309 lab=set}
C {devices/lab_pin.sym} 2180 800 0 0 {name=l310 lab=setb}
C {devices/lab_pin.sym} 2220 830 0 1 {name=l311 lab=VSS}
C {devices/lab_pin.sym} 2220 800 0 1 {name=l312 lab=VSS}
T {minimum inverter} 2260 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2580 800 0 0 {name=MIs2p
L=0.25
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2600 770 0 1 {name=l313 lab=VDD}
C {devices/lab_pin.sym} 2560 800 0 0 {name=l314 lab=setb}
C {devices/lab_pin.sym} 2600 830 0 1 {name=l315 lab=set}
C {devices/lab_pin.sym} 2600 800 0 1 {name=l316 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2960 800 0 0 {name=MNqna
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2980 770 0 1 {name=l317 lab=flag}
C {devices/lab_pin.sym} 2940 800 0 0 {name=l318 lab=PD}
C {devices/lab_pin.sym} 2980 830 0 1 {name=l319 lab=VSS}
C {devices/lab_pin.sym} 2980 800 0 1 {name=l320 lab=VSS}
T {NOR2 minimum, p at L=0.25} 3020 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MNqnb
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 1 {name=l321 lab=flag}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l322 lab=flagb}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l323 lab=VSS}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l324 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 680 1000 0 0 {name=MNqpa
L=0.25
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 700 970 0 1 {name=l325 lab=VDD}
C {devices/lab_pin.sym} 660 1000 0 0 {name=l326 lab=PD}
C {devices/lab_pin.sym} 700 1030 0 1 {name=l327 lab=mnq_s}
C {devices/lab_pin.sym} 700 1000 0 1 {name=l328 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1060 1000 0 0 {name=MNqpb
L=0.25
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1080 970 0 1 {name=l329 lab=mnq_s}
C {devices/lab_pin.sym} 1040 1000 0 0 {name=l330 lab=flagb}
C {devices/lab_pin.sym} 1080 1030 0 1 {name=l331 lab=flag}
C {devices/lab_pin.sym} 1080 1000 0 1 {name=l332 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1000 0 0 {name=MNqbna
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 970 0 1 {name=l333 lab=flagb}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l334 lab=set}
C {devices/lab_pin.sym} 1460 1030 0 1 {name=l335 lab=VSS}
C {devices/lab_pin.sym} 1460 1000 0 1 {name=l336 lab=VSS}
T {NOR2 minimum, p at L=0.25} 1500 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1000 0 0 {name=MNqbnb
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1840 970 0 1 {name=l337 lab=flagb}
C {devices/lab_pin.sym} 1800 1000 0 0 {name=l338 lab=flag}
C {devices/lab_pin.sym} 1840 1030 0 1 {name=l339 lab=VSS}
C {devices/lab_pin.sym} 1840 1000 0 1 {name=l340 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1000 0 0 {name=MNqbpa
L=0.25
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2220 970 0 1 {name=l341 lab=VDD}
C {devices/lab_pin.sym} 2180 1000 0 0 {name=l342 lab=set}
C {devices/lab_pin.sym} 2220 1030 0 1 {name=l343 lab=mnqb_s}
C {devices/lab_pin.sym} 2220 1000 0 1 {name=l344 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2580 1000 0 0 {name=MNqbpb
L=0.25
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2600 970 0 1 {name=l345 lab=mnqb_s}
C {devices/lab_pin.sym} 2560 1000 0 0 {name=l346 lab=flag}
C {devices/lab_pin.sym} 2600 1030 0 1 {name=l347 lab=flagb}
C {devices/lab_pin.sym} 2600 1000 0 1 {name=l348 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2960 1000 0 0 {name=MIrdyn
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2980 970 0 1 {name=l349 lab=RDY}
C {devices/lab_pin.sym} 2940 1000 0 0 {name=l350 lab=flagb}
C {devices/lab_pin.sym} 2980 1030 0 1 {name=l351 lab=VSS}
C {devices/lab_pin.sym} 2980 1000 0 1 {name=l352 lab=VSS}
T {n 1/0.15, p 2/0.25: drives RDY} 3020 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=MIrdyp
L=0.25
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l353 lab=VDD}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l354 lab=flagb}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l355 lab=RDY}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l356 lab=VDD}
