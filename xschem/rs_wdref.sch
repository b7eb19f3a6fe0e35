v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -1000 0 0 {name=p1 lab=WD}
C {devices/ipin.sym} 40 -960 0 0 {name=p2 lab=WDB}
C {devices/ipin.sym} 40 -920 0 0 {name=p3 lab=TMR}
C {devices/opin.sym} 40 -880 0 0 {name=p4 lab=WDG}
C {devices/opin.sym} 40 -840 0 0 {name=p5 lab=FROZEN}
C {devices/iopin.sym} 40 -800 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 40 -760 0 0 {name=p7 lab=VVDD}
C {devices/iopin.sym} 40 -720 0 0 {name=p8 lab=VSS}
T {Replica row 0: holds 0} 300 -690 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=Mpul0[7:0]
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
C {devices/lab_pin.sym} 320 -630 0 1 {name=l_Mpul0d lab=q0}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l_Mpul0g lab=qb0}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l_Mpul0s lab=VVDD}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l_Mpul0b lab=VVDD}
T {eight copies of each cell device: same bin and ratio as rs_bitcell, a quarter of its mismatch} 360 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -600 0 0 {name=Mpur0[7:0]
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
C {devices/lab_pin.sym} 660 -630 0 1 {name=l_Mpur0d lab=qb0}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l_Mpur0g lab=q0}
C {devices/lab_pin.sym} 660 -570 0 1 {name=l_Mpur0s lab=VVDD}
C {devices/lab_pin.sym} 660 -600 0 1 {name=l_Mpur0b lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 -600 0 0 {name=Mpdl0[7:0]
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
C {devices/lab_pin.sym} 1000 -630 0 1 {name=l_Mpdl0d lab=q0}
C {devices/lab_pin.sym} 960 -600 0 0 {name=l_Mpdl0g lab=qb0}
C {devices/lab_pin.sym} 1000 -570 0 1 {name=l_Mpdl0s lab=VSS}
C {devices/lab_pin.sym} 1000 -600 0 1 {name=l_Mpdl0b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -600 0 0 {name=Mpdr0[7:0]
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
C {devices/lab_pin.sym} 1340 -630 0 1 {name=l_Mpdr0d lab=qb0}
C {devices/lab_pin.sym} 1300 -600 0 0 {name=l_Mpdr0g lab=q0}
C {devices/lab_pin.sym} 1340 -570 0 1 {name=l_Mpdr0s lab=VSS}
C {devices/lab_pin.sym} 1340 -600 0 1 {name=l_Mpdr0b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -600 0 0 {name=Maxl0[7:0]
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
C {devices/lab_pin.sym} 1680 -630 0 1 {name=l_Maxl0d lab=rbl}
C {devices/lab_pin.sym} 1640 -600 0 0 {name=l_Maxl0g lab=rwl}
C {devices/lab_pin.sym} 1680 -570 0 1 {name=l_Maxl0s lab=q0}
C {devices/lab_pin.sym} 1680 -600 0 1 {name=l_Maxl0b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -600 0 0 {name=Maxr0[7:0]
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
C {devices/lab_pin.sym} 2020 -630 0 1 {name=l_Maxr0d lab=rblb}
C {devices/lab_pin.sym} 1980 -600 0 0 {name=l_Maxr0g lab=rwl}
C {devices/lab_pin.sym} 2020 -570 0 1 {name=l_Maxr0s lab=qb0}
C {devices/lab_pin.sym} 2020 -600 0 1 {name=l_Maxr0b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2340 -600 0 0 {name=Mrst0[7:0]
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
C {devices/lab_pin.sym} 2360 -630 0 1 {name=l_Mrst0d lab=q0}
C {devices/lab_pin.sym} 2320 -600 0 0 {name=l_Mrst0g lab=WDB}
C {devices/lab_pin.sym} 2360 -570 0 1 {name=l_Mrst0s lab=VSS}
C {devices/lab_pin.sym} 2360 -600 0 1 {name=l_Mrst0b lab=VSS}
T {eight 1/0.15: rewrite 5/3 while WD is low, against eight pull-up copies} 2400 -560 0 0 0.2 0.2 {}
T {Replica row 1: holds 0} 300 -430 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -340 0 0 {name=Mpul1[7:0]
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
C {devices/lab_pin.sym} 320 -370 0 1 {name=l_Mpul1d lab=q1}
C {devices/lab_pin.sym} 280 -340 0 0 {name=l_Mpul1g lab=qb1}
C {devices/lab_pin.sym} 320 -310 0 1 {name=l_Mpul1s lab=VVDD}
C {devices/lab_pin.sym} 320 -340 0 1 {name=l_Mpul1b lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 -340 0 0 {name=Mpur1[7:0]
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
C {devices/lab_pin.sym} 660 -370 0 1 {name=l_Mpur1d lab=qb1}
C {devices/lab_pin.sym} 620 -340 0 0 {name=l_Mpur1g lab=q1}
C {devices/lab_pin.sym} 660 -310 0 1 {name=l_Mpur1s lab=VVDD}
C {devices/lab_pin.sym} 660 -340 0 1 {name=l_Mpur1b lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 -340 0 0 {name=Mpdl1[7:0]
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
C {devices/lab_pin.sym} 1000 -370 0 1 {name=l_Mpdl1d lab=q1}
C {devices/lab_pin.sym} 960 -340 0 0 {name=l_Mpdl1g lab=qb1}
C {devices/lab_pin.sym} 1000 -310 0 1 {name=l_Mpdl1s lab=VSS}
C {devices/lab_pin.sym} 1000 -340 0 1 {name=l_Mpdl1b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -340 0 0 {name=Mpdr1[7:0]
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
C {devices/lab_pin.sym} 1340 -370 0 1 {name=l_Mpdr1d lab=qb1}
C {devices/lab_pin.sym} 1300 -340 0 0 {name=l_Mpdr1g lab=q1}
C {devices/lab_pin.sym} 1340 -310 0 1 {name=l_Mpdr1s lab=VSS}
C {devices/lab_pin.sym} 1340 -340 0 1 {name=l_Mpdr1b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -340 0 0 {name=Maxl1[7:0]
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
C {devices/lab_pin.sym} 1680 -370 0 1 {name=l_Maxl1d lab=rbl}
C {devices/lab_pin.sym} 1640 -340 0 0 {name=l_Maxl1g lab=rwl}
C {devices/lab_pin.sym} 1680 -310 0 1 {name=l_Maxl1s lab=q1}
C {devices/lab_pin.sym} 1680 -340 0 1 {name=l_Maxl1b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -340 0 0 {name=Maxr1[7:0]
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
C {devices/lab_pin.sym} 2020 -370 0 1 {name=l_Maxr1d lab=rblb}
C {devices/lab_pin.sym} 1980 -340 0 0 {name=l_Maxr1g lab=rwl}
C {devices/lab_pin.sym} 2020 -310 0 1 {name=l_Maxr1s lab=qb1}
C {devices/lab_pin.sym} 2020 -340 0 1 {name=l_Maxr1b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2340 -340 0 0 {name=Mrst1[7:0]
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
C {devices/lab_pin.sym} 2360 -370 0 1 {name=l_Mrst1d lab=q1}
C {devices/lab_pin.sym} 2320 -340 0 0 {name=l_Mrst1g lab=WDB}
C {devices/lab_pin.sym} 2360 -310 0 1 {name=l_Mrst1s lab=VSS}
C {devices/lab_pin.sym} 2360 -340 0 1 {name=l_Mrst1b lab=VSS}
T {Replica row 2: holds 0} 300 -170 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -80 0 0 {name=Mpul2[7:0]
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
C {devices/lab_pin.sym} 320 -110 0 1 {name=l_Mpul2d lab=q2}
C {devices/lab_pin.sym} 280 -80 0 0 {name=l_Mpul2g lab=qb2}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l_Mpul2s lab=VVDD}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l_Mpul2b lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 -80 0 0 {name=Mpur2[7:0]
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
C {devices/lab_pin.sym} 660 -110 0 1 {name=l_Mpur2d lab=qb2}
C {devices/lab_pin.sym} 620 -80 0 0 {name=l_Mpur2g lab=q2}
C {devices/lab_pin.sym} 660 -50 0 1 {name=l_Mpur2s lab=VVDD}
C {devices/lab_pin.sym} 660 -80 0 1 {name=l_Mpur2b lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 -80 0 0 {name=Mpdl2[7:0]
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
C {devices/lab_pin.sym} 1000 -110 0 1 {name=l_Mpdl2d lab=q2}
C {devices/lab_pin.sym} 960 -80 0 0 {name=l_Mpdl2g lab=qb2}
C {devices/lab_pin.sym} 1000 -50 0 1 {name=l_Mpdl2s lab=VSS}
C {devices/lab_pin.sym} 1000 -80 0 1 {name=l_Mpdl2b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -80 0 0 {name=Mpdr2[7:0]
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
C {devices/lab_pin.sym} 1340 -110 0 1 {name=l_Mpdr2d lab=qb2}
C {devices/lab_pin.sym} 1300 -80 0 0 {name=l_Mpdr2g lab=q2}
C {devices/lab_pin.sym} 1340 -50 0 1 {name=l_Mpdr2s lab=VSS}
C {devices/lab_pin.sym} 1340 -80 0 1 {name=l_Mpdr2b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -80 0 0 {name=Maxl2[7:0]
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
C {devices/lab_pin.sym} 1680 -110 0 1 {name=l_Maxl2d lab=rbl}
C {devices/lab_pin.sym} 1640 -80 0 0 {name=l_Maxl2g lab=rwl}
C {devices/lab_pin.sym} 1680 -50 0 1 {name=l_Maxl2s lab=q2}
C {devices/lab_pin.sym} 1680 -80 0 1 {name=l_Maxl2b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -80 0 0 {name=Maxr2[7:0]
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
C {devices/lab_pin.sym} 2020 -110 0 1 {name=l_Maxr2d lab=rblb}
C {devices/lab_pin.sym} 1980 -80 0 0 {name=l_Maxr2g lab=rwl}
C {devices/lab_pin.sym} 2020 -50 0 1 {name=l_Maxr2s lab=qb2}
C {devices/lab_pin.sym} 2020 -80 0 1 {name=l_Maxr2b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2340 -80 0 0 {name=Mrst2[7:0]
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
C {devices/lab_pin.sym} 2360 -110 0 1 {name=l_Mrst2d lab=q2}
C {devices/lab_pin.sym} 2320 -80 0 0 {name=l_Mrst2g lab=WDB}
C {devices/lab_pin.sym} 2360 -50 0 1 {name=l_Mrst2s lab=VSS}
C {devices/lab_pin.sym} 2360 -80 0 1 {name=l_Mrst2b lab=VSS}
T {Replica row 3: holds 0} 300 90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 180 0 0 {name=Mpul3[7:0]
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
C {devices/lab_pin.sym} 320 150 0 1 {name=l_Mpul3d lab=q3}
C {devices/lab_pin.sym} 280 180 0 0 {name=l_Mpul3g lab=qb3}
C {devices/lab_pin.sym} 320 210 0 1 {name=l_Mpul3s lab=VVDD}
C {devices/lab_pin.sym} 320 180 0 1 {name=l_Mpul3b lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 180 0 0 {name=Mpur3[7:0]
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
C {devices/lab_pin.sym} 660 150 0 1 {name=l_Mpur3d lab=qb3}
C {devices/lab_pin.sym} 620 180 0 0 {name=l_Mpur3g lab=q3}
C {devices/lab_pin.sym} 660 210 0 1 {name=l_Mpur3s lab=VVDD}
C {devices/lab_pin.sym} 660 180 0 1 {name=l_Mpur3b lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 180 0 0 {name=Mpdl3[7:0]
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
C {devices/lab_pin.sym} 1000 150 0 1 {name=l_Mpdl3d lab=q3}
C {devices/lab_pin.sym} 960 180 0 0 {name=l_Mpdl3g lab=qb3}
C {devices/lab_pin.sym} 1000 210 0 1 {name=l_Mpdl3s lab=VSS}
C {devices/lab_pin.sym} 1000 180 0 1 {name=l_Mpdl3b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1320 180 0 0 {name=Mpdr3[7:0]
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
C {devices/lab_pin.sym} 1340 150 0 1 {name=l_Mpdr3d lab=qb3}
C {devices/lab_pin.sym} 1300 180 0 0 {name=l_Mpdr3g lab=q3}
C {devices/lab_pin.sym} 1340 210 0 1 {name=l_Mpdr3s lab=VSS}
C {devices/lab_pin.sym} 1340 180 0 1 {name=l_Mpdr3b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1660 180 0 0 {name=Maxl3[7:0]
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
C {devices/lab_pin.sym} 1680 150 0 1 {name=l_Maxl3d lab=rbl}
C {devices/lab_pin.sym} 1640 180 0 0 {name=l_Maxl3g lab=rwl}
C {devices/lab_pin.sym} 1680 210 0 1 {name=l_Maxl3s lab=q3}
C {devices/lab_pin.sym} 1680 180 0 1 {name=l_Maxl3b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 180 0 0 {name=Maxr3[7:0]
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
C {devices/lab_pin.sym} 2020 150 0 1 {name=l_Maxr3d lab=rblb}
C {devices/lab_pin.sym} 1980 180 0 0 {name=l_Maxr3g lab=rwl}
C {devices/lab_pin.sym} 2020 210 0 1 {name=l_Maxr3s lab=qb3}
C {devices/lab_pin.sym} 2020 180 0 1 {name=l_Maxr3b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2340 180 0 0 {name=Mrst3[7:0]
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
C {devices/lab_pin.sym} 2360 150 0 1 {name=l_Mrst3d lab=q3}
C {devices/lab_pin.sym} 2320 180 0 0 {name=l_Mrst3g lab=WDB}
C {devices/lab_pin.sym} 2360 210 0 1 {name=l_Mrst3s lab=VSS}
C {devices/lab_pin.sym} 2360 180 0 1 {name=l_Mrst3b lab=VSS}
T {Replica row 4: holds 0} 300 350 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 440 0 0 {name=Mpul4[7:0]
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
C {devices/lab_pin.sym} 320 410 0 1 {name=l_Mpul4d lab=q4}
C {devices/lab_pin.sym} 280 440 0 0 {name=l_Mpul4g lab=qb4}
C {devices/lab_pin.sym} 320 470 0 1 {name=l_Mpul4s lab=VVDD}
C {devices/lab_pin.sym} 320 440 0 1 {name=l_Mpul4b lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 440 0 0 {name=Mpur4[7:0]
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
C {devices/lab_pin.sym} 660 410 0 1 {name=l_Mpur4d lab=qb4}
C {devices/lab_pin.sym} 620 440 0 0 {name=l_Mpur4g lab=q4}
C {devices/lab_pin.sym} 660 470 0 1 {name=l_Mpur4s lab=VVDD}
C {devices/lab_pin.sym} 660 440 0 1 {name=l_Mpur4b lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 440 0 0 {name=Mpdl4[7:0]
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
C {devices/lab_pin.sym} 1000 410 0 1 {name=l_Mpdl4d lab=q4}
C {devices/lab_pin.sym} 960 440 0 0 {name=l_Mpdl4g lab=qb4}
C {devices/lab_pin.sym} 1000 470 0 1 {name=l_Mpdl4s lab=VSS}
C {devices/lab_pin.sym} 1000 440 0 1 {name=l_Mpdl4b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1320 440 0 0 {name=Mpdr4[7:0]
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
C {devices/lab_pin.sym} 1340 410 0 1 {name=l_Mpdr4d lab=qb4}
C {devices/lab_pin.sym} 1300 440 0 0 {name=l_Mpdr4g lab=q4}
C {devices/lab_pin.sym} 1340 470 0 1 {name=l_Mpdr4s lab=VSS}
C {devices/lab_pin.sym} 1340 440 0 1 {name=l_Mpdr4b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1660 440 0 0 {name=Maxl4[7:0]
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
C {devices/lab_pin.sym} 1680 410 0 1 {name=l_Maxl4d lab=rbl}
C {devices/lab_pin.sym} 1640 440 0 0 {name=l_Maxl4g lab=rwl}
C {devices/lab_pin.sym} 1680 470 0 1 {name=l_Maxl4s lab=q4}
C {devices/lab_pin.sym} 1680 440 0 1 {name=l_Maxl4b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 440 0 0 {name=Maxr4[7:0]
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
C {devices/lab_pin.sym} 2020 410 0 1 {name=l_Maxr4d lab=rblb}
C {devices/lab_pin.sym} 1980 440 0 0 {name=l_Maxr4g lab=rwl}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l_Maxr4s lab=qb4}
C {devices/lab_pin.sym} 2020 440 0 1 {name=l_Maxr4b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2340 440 0 0 {name=Mrst4[7:0]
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
C {devices/lab_pin.sym} 2360 410 0 1 {name=l_Mrst4d lab=q4}
C {devices/lab_pin.sym} 2320 440 0 0 {name=l_Mrst4g lab=WDB}
C {devices/lab_pin.sym} 2360 470 0 1 {name=l_Mrst4s lab=VSS}
C {devices/lab_pin.sym} 2360 440 0 1 {name=l_Mrst4b lab=VSS}
T {Replica row 5: holds 1} 300 610 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 700 0 0 {name=Mpul5[7:0]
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
C {devices/lab_pin.sym} 320 670 0 1 {name=l_Mpul5d lab=q5}
C {devices/lab_pin.sym} 280 700 0 0 {name=l_Mpul5g lab=qb5}
C {devices/lab_pin.sym} 320 730 0 1 {name=l_Mpul5s lab=VVDD}
C {devices/lab_pin.sym} 320 700 0 1 {name=l_Mpul5b lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 700 0 0 {name=Mpur5[7:0]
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
C {devices/lab_pin.sym} 660 670 0 1 {name=l_Mpur5d lab=qb5}
C {devices/lab_pin.sym} 620 700 0 0 {name=l_Mpur5g lab=q5}
C {devices/lab_pin.sym} 660 730 0 1 {name=l_Mpur5s lab=VVDD}
C {devices/lab_pin.sym} 660 700 0 1 {name=l_Mpur5b lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 700 0 0 {name=Mpdl5[7:0]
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
C {devices/lab_pin.sym} 1000 670 0 1 {name=l_Mpdl5d lab=q5}
C {devices/lab_pin.sym} 960 700 0 0 {name=l_Mpdl5g lab=qb5}
C {devices/lab_pin.sym} 1000 730 0 1 {name=l_Mpdl5s lab=VSS}
C {devices/lab_pin.sym} 1000 700 0 1 {name=l_Mpdl5b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1320 700 0 0 {name=Mpdr5[7:0]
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
C {devices/lab_pin.sym} 1340 670 0 1 {name=l_Mpdr5d lab=qb5}
C {devices/lab_pin.sym} 1300 700 0 0 {name=l_Mpdr5g lab=q5}
C {devices/lab_pin.sym} 1340 730 0 1 {name=l_Mpdr5s lab=VSS}
C {devices/lab_pin.sym} 1340 700 0 1 {name=l_Mpdr5b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1660 700 0 0 {name=Maxl5[7:0]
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
C {devices/lab_pin.sym} 1680 670 0 1 {name=l_Maxl5d lab=rbl}
C {devices/lab_pin.sym} 1640 700 0 0 {name=l_Maxl5g lab=rwl}
C {devices/lab_pin.sym} 1680 730 0 1 {name=l_Maxl5s lab=q5}
C {devices/lab_pin.sym} 1680 700 0 1 {name=l_Maxl5b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 700 0 0 {name=Maxr5[7:0]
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
C {devices/lab_pin.sym} 2020 670 0 1 {name=l_Maxr5d lab=rblb}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l_Maxr5g lab=rwl}
C {devices/lab_pin.sym} 2020 730 0 1 {name=l_Maxr5s lab=qb5}
C {devices/lab_pin.sym} 2020 700 0 1 {name=l_Maxr5b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2340 700 0 0 {name=Mrst5[7:0]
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
C {devices/lab_pin.sym} 2360 670 0 1 {name=l_Mrst5d lab=qb5}
C {devices/lab_pin.sym} 2320 700 0 0 {name=l_Mrst5g lab=WDB}
C {devices/lab_pin.sym} 2360 730 0 1 {name=l_Mrst5s lab=VSS}
C {devices/lab_pin.sym} 2360 700 0 1 {name=l_Mrst5b lab=VSS}
T {Replica row 6: holds 1, the weak cell} 300 870 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 960 0 0 {name=Mpul6[7:0]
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
C {devices/lab_pin.sym} 320 930 0 1 {name=l_Mpul6d lab=q6}
C {devices/lab_pin.sym} 280 960 0 0 {name=l_Mpul6g lab=qb6}
C {devices/lab_pin.sym} 320 990 0 1 {name=l_Mpul6s lab=VVDD}
C {devices/lab_pin.sym} 320 960 0 1 {name=l_Mpul6b lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 960 0 0 {name=Mpur6[7:0]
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
C {devices/lab_pin.sym} 660 930 0 1 {name=l_Mpur6d lab=qb6}
C {devices/lab_pin.sym} 620 960 0 0 {name=l_Mpur6g lab=q6}
C {devices/lab_pin.sym} 660 990 0 1 {name=l_Mpur6s lab=VVDD}
C {devices/lab_pin.sym} 660 960 0 1 {name=l_Mpur6b lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 960 0 0 {name=Mpdl6[7:0]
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
C {devices/lab_pin.sym} 1000 930 0 1 {name=l_Mpdl6d lab=q6}
C {devices/lab_pin.sym} 960 960 0 0 {name=l_Mpdl6g lab=qb6}
C {devices/lab_pin.sym} 1000 990 0 1 {name=l_Mpdl6s lab=VSS}
C {devices/lab_pin.sym} 1000 960 0 1 {name=l_Mpdl6b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1320 960 0 0 {name=Mpdr6[7:0]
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
C {devices/lab_pin.sym} 1340 930 0 1 {name=l_Mpdr6d lab=qb6}
C {devices/lab_pin.sym} 1300 960 0 0 {name=l_Mpdr6g lab=q6}
C {devices/lab_pin.sym} 1340 990 0 1 {name=l_Mpdr6s lab=VSS}
C {devices/lab_pin.sym} 1340 960 0 1 {name=l_Mpdr6b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1660 960 0 0 {name=Maxl6[10:0]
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
C {devices/lab_pin.sym} 1680 930 0 1 {name=l_Maxl6d lab=rbl}
C {devices/lab_pin.sym} 1640 960 0 0 {name=l_Maxl6g lab=rwl}
C {devices/lab_pin.sym} 1680 990 0 1 {name=l_Maxl6s lab=q6}
C {devices/lab_pin.sym} 1680 960 0 1 {name=l_Maxl6b lab=VSS}
T {eleven copies on the BL side: the weak cell, frozen at 43 to 92% of the way from the nominal to the half-SNM flip level over the corners} 1720 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 960 0 0 {name=Maxr6[7:0]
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
C {devices/lab_pin.sym} 2020 930 0 1 {name=l_Maxr6d lab=rblb}
C {devices/lab_pin.sym} 1980 960 0 0 {name=l_Maxr6g lab=rwl}
C {devices/lab_pin.sym} 2020 990 0 1 {name=l_Maxr6s lab=qb6}
C {devices/lab_pin.sym} 2020 960 0 1 {name=l_Maxr6b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2340 960 0 0 {name=Mrst6[7:0]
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
C {devices/lab_pin.sym} 2360 930 0 1 {name=l_Mrst6d lab=qb6}
C {devices/lab_pin.sym} 2320 960 0 0 {name=l_Mrst6g lab=WDB}
C {devices/lab_pin.sym} 2360 990 0 1 {name=l_Mrst6s lab=VSS}
C {devices/lab_pin.sym} 2360 960 0 1 {name=l_Mrst6b lab=VSS}
T {Replica row 7: holds 1} 300 1130 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1220 0 0 {name=Mpul7[7:0]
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
C {devices/lab_pin.sym} 320 1190 0 1 {name=l_Mpul7d lab=q7}
C {devices/lab_pin.sym} 280 1220 0 0 {name=l_Mpul7g lab=qb7}
C {devices/lab_pin.sym} 320 1250 0 1 {name=l_Mpul7s lab=VVDD}
C {devices/lab_pin.sym} 320 1220 0 1 {name=l_Mpul7b lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 1220 0 0 {name=Mpur7[7:0]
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
C {devices/lab_pin.sym} 660 1190 0 1 {name=l_Mpur7d lab=qb7}
C {devices/lab_pin.sym} 620 1220 0 0 {name=l_Mpur7g lab=q7}
C {devices/lab_pin.sym} 660 1250 0 1 {name=l_Mpur7s lab=VVDD}
C {devices/lab_pin.sym} 660 1220 0 1 {name=l_Mpur7b lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 1220 0 0 {name=Mpdl7[7:0]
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
C {devices/lab_pin.sym} 1000 1190 0 1 {name=l_Mpdl7d lab=q7}
C {devices/lab_pin.sym} 960 1220 0 0 {name=l_Mpdl7g lab=qb7}
C {devices/lab_pin.sym} 1000 1250 0 1 {name=l_Mpdl7s lab=VSS}
C {devices/lab_pin.sym} 1000 1220 0 1 {name=l_Mpdl7b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1220 0 0 {name=Mpdr7[7:0]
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
C {devices/lab_pin.sym} 1340 1190 0 1 {name=l_Mpdr7d lab=qb7}
C {devices/lab_pin.sym} 1300 1220 0 0 {name=l_Mpdr7g lab=q7}
C {devices/lab_pin.sym} 1340 1250 0 1 {name=l_Mpdr7s lab=VSS}
C {devices/lab_pin.sym} 1340 1220 0 1 {name=l_Mpdr7b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1660 1220 0 0 {name=Maxl7[7:0]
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
C {devices/lab_pin.sym} 1680 1190 0 1 {name=l_Maxl7d lab=rbl}
C {devices/lab_pin.sym} 1640 1220 0 0 {name=l_Maxl7g lab=rwl}
C {devices/lab_pin.sym} 1680 1250 0 1 {name=l_Maxl7s lab=q7}
C {devices/lab_pin.sym} 1680 1220 0 1 {name=l_Maxl7b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1220 0 0 {name=Maxr7[7:0]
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
C {devices/lab_pin.sym} 2020 1190 0 1 {name=l_Maxr7d lab=rblb}
C {devices/lab_pin.sym} 1980 1220 0 0 {name=l_Maxr7g lab=rwl}
C {devices/lab_pin.sym} 2020 1250 0 1 {name=l_Maxr7s lab=qb7}
C {devices/lab_pin.sym} 2020 1220 0 1 {name=l_Maxr7b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1220 0 0 {name=Mrst7[7:0]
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
C {devices/lab_pin.sym} 2360 1190 0 1 {name=l_Mrst7d lab=qb7}
C {devices/lab_pin.sym} 2320 1220 0 0 {name=l_Mrst7g lab=WDB}
C {devices/lab_pin.sym} 2360 1250 0 1 {name=l_Mrst7s lab=VSS}
C {devices/lab_pin.sym} 2360 1220 0 1 {name=l_Mrst7b lab=VSS}
T {Replica holders: eight copies of every rs_wdsw device, kept equal to rs_wdsw} 300 1490 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1580 0 0 {name=Mlink[7:0]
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
C {devices/lab_pin.sym} 320 1550 0 1 {name=l_Mlinkd lab=rbl}
C {devices/lab_pin.sym} 280 1580 0 0 {name=l_Mlinkg lab=WD}
C {devices/lab_pin.sym} 320 1610 0 1 {name=l_Mlinks lab=rblb}
C {devices/lab_pin.sym} 320 1580 0 1 {name=l_Mlinkb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 1580 0 0 {name=Mfol[7:0]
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
C {devices/lab_pin.sym} 660 1550 0 1 {name=l_Mfold lab=rbl}
C {devices/lab_pin.sym} 620 1580 0 0 {name=l_Mfolg lab=WDG}
C {devices/lab_pin.sym} 660 1610 0 1 {name=l_Mfols lab=VDD}
C {devices/lab_pin.sym} 660 1580 0 1 {name=l_Mfolb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 1580 0 0 {name=Mfor[7:0]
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
C {devices/lab_pin.sym} 1000 1550 0 1 {name=l_Mford lab=rblb}
C {devices/lab_pin.sym} 960 1580 0 0 {name=l_Mforg lab=WDG}
C {devices/lab_pin.sym} 1000 1610 0 1 {name=l_Mfors lab=VDD}
C {devices/lab_pin.sym} 1000 1580 0 1 {name=l_Mforb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1580 0 0 {name=Menl[7:0]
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
C {devices/lab_pin.sym} 1340 1550 0 1 {name=l_Menld lab=kl}
C {devices/lab_pin.sym} 1300 1580 0 0 {name=l_Menlg lab=WDB}
C {devices/lab_pin.sym} 1340 1610 0 1 {name=l_Menls lab=VDD}
C {devices/lab_pin.sym} 1340 1580 0 1 {name=l_Menlb lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1660 1580 0 0 {name=Mkl[7:0]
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
C {devices/lab_pin.sym} 1680 1550 0 1 {name=l_Mkld lab=rbl}
C {devices/lab_pin.sym} 1640 1580 0 0 {name=l_Mklg lab=rblb}
C {devices/lab_pin.sym} 1680 1610 0 1 {name=l_Mkls lab=kl}
C {devices/lab_pin.sym} 1680 1580 0 1 {name=l_Mklb lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1580 0 0 {name=Menr[7:0]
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
C {devices/lab_pin.sym} 2020 1550 0 1 {name=l_Menrd lab=kr}
C {devices/lab_pin.sym} 1980 1580 0 0 {name=l_Menrg lab=WDB}
C {devices/lab_pin.sym} 2020 1610 0 1 {name=l_Menrs lab=VDD}
C {devices/lab_pin.sym} 2020 1580 0 1 {name=l_Menrb lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2340 1580 0 0 {name=Mkr[7:0]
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
C {devices/lab_pin.sym} 2360 1550 0 1 {name=l_Mkrd lab=rblb}
C {devices/lab_pin.sym} 2320 1580 0 0 {name=l_Mkrg lab=rbl}
C {devices/lab_pin.sym} 2360 1610 0 1 {name=l_Mkrs lab=kr}
C {devices/lab_pin.sym} 2360 1580 0 1 {name=l_Mkrb lab=VDD}
T {Replica bitline precharge and word line} 300 1750 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1840 0 0 {name=Mprl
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
C {devices/lab_pin.sym} 320 1810 0 1 {name=l_Mprld lab=rbl}
C {devices/lab_pin.sym} 280 1840 0 0 {name=l_Mprlg lab=rwl}
C {devices/lab_pin.sym} 320 1870 0 1 {name=l_Mprls lab=VDD}
C {devices/lab_pin.sym} 320 1840 0 1 {name=l_Mprlb lab=VDD}
T {4/0.15: precharge until the replica row opens, so WDG rising cannot lift the pair} 360 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1840 0 0 {name=Mprr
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
C {devices/lab_pin.sym} 660 1810 0 1 {name=l_Mprrd lab=rblb}
C {devices/lab_pin.sym} 620 1840 0 0 {name=l_Mprrg lab=rwl}
C {devices/lab_pin.sym} 660 1870 0 1 {name=l_Mprrs lab=VDD}
C {devices/lab_pin.sym} 660 1840 0 1 {name=l_Mprrb lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 980 1840 0 0 {name=Mwlip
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
C {devices/lab_pin.sym} 1000 1810 0 1 {name=l_Mwlipd lab=rwlb}
C {devices/lab_pin.sym} 960 1840 0 0 {name=l_Mwlipg lab=TMR}
C {devices/lab_pin.sym} 1000 1870 0 1 {name=l_Mwlips lab=VDD}
C {devices/lab_pin.sym} 1000 1840 0 1 {name=l_Mwlipb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1840 0 0 {name=Mwlin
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1340 1810 0 1 {name=l_Mwlind lab=rwlb}
C {devices/lab_pin.sym} 1300 1840 0 0 {name=l_Mwling lab=TMR}
C {devices/lab_pin.sym} 1340 1870 0 1 {name=l_Mwlins lab=VSS}
C {devices/lab_pin.sym} 1340 1840 0 1 {name=l_Mwlinb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1660 1840 0 0 {name=Mwlp
L=0.18
W=6.5
nf=1
mult=1
ad=1.885
pd=13.58
as=1.885
ps=13.58
nrd=0.0446 nrs=0.0446
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1680 1810 0 1 {name=l_Mwlpd lab=rwl}
C {devices/lab_pin.sym} 1640 1840 0 0 {name=l_Mwlpg lab=rwlb}
C {devices/lab_pin.sym} 1680 1870 0 1 {name=l_Mwlps lab=VDD}
C {devices/lab_pin.sym} 1680 1840 0 1 {name=l_Mwlpb lab=VDD}
T {6.5/0.18 against 3/0.15: about 150 fF of replica access gates} 1720 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1840 0 0 {name=Mwln
L=0.15
W=3
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd=0.0967 nrs=0.0967
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2020 1810 0 1 {name=l_Mwlnd lab=rwl}
C {devices/lab_pin.sym} 1980 1840 0 0 {name=l_Mwlng lab=rwlb}
C {devices/lab_pin.sym} 2020 1870 0 1 {name=l_Mwlns lab=VSS}
C {devices/lab_pin.sym} 2020 1840 0 1 {name=l_Mwlnb lab=VSS}
T {WDG start, ramp and rest} 300 2010 0 0 0.3 0.3 {}
T {Every pfet that is off with VDD across it while WD is low is 0.18 um or longer: at ff_hot the 0.15 um pfet leaks about 29 nA/um there, 0.18 um about 1.2 and 0.2 um 0.05} 300 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2100 0 0 {name=Mgo1p
L=4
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
C {devices/lab_pin.sym} 320 2070 0 1 {name=l_Mgo1pd lab=go1b}
C {devices/lab_pin.sym} 280 2100 0 0 {name=l_Mgo1pg lab=TMR}
C {devices/lab_pin.sym} 320 2130 0 1 {name=l_Mgo1ps lab=VDD}
C {devices/lab_pin.sym} 320 2100 0 1 {name=l_Mgo1pb lab=VDD}
T {0.42/4: slow pair, the ramp starts about 2 ns after TMR, once the rows are open and the level has settled} 360 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 2100 0 0 {name=Mgo1n
L=4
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
C {devices/lab_pin.sym} 660 2070 0 1 {name=l_Mgo1nd lab=go1b}
C {devices/lab_pin.sym} 620 2100 0 0 {name=l_Mgo1ng lab=TMR}
C {devices/lab_pin.sym} 660 2130 0 1 {name=l_Mgo1ns lab=VSS}
C {devices/lab_pin.sym} 660 2100 0 1 {name=l_Mgo1nb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 980 2100 0 0 {name=Mgo2p
L=4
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
C {devices/lab_pin.sym} 1000 2070 0 1 {name=l_Mgo2pd lab=go2}
C {devices/lab_pin.sym} 960 2100 0 0 {name=l_Mgo2pg lab=go1b}
C {devices/lab_pin.sym} 1000 2130 0 1 {name=l_Mgo2ps lab=VDD}
C {devices/lab_pin.sym} 1000 2100 0 1 {name=l_Mgo2pb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1320 2100 0 0 {name=Mgo2n
L=4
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
C {devices/lab_pin.sym} 1340 2070 0 1 {name=l_Mgo2nd lab=go2}
C {devices/lab_pin.sym} 1300 2100 0 0 {name=l_Mgo2ng lab=go1b}
C {devices/lab_pin.sym} 1340 2130 0 1 {name=l_Mgo2ns lab=VSS}
C {devices/lab_pin.sym} 1340 2100 0 1 {name=l_Mgo2nb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1660 2100 0 0 {name=Mgo3p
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
C {devices/lab_pin.sym} 1680 2070 0 1 {name=l_Mgo3pd lab=gob}
C {devices/lab_pin.sym} 1640 2100 0 0 {name=l_Mgo3pg lab=go2}
C {devices/lab_pin.sym} 1680 2130 0 1 {name=l_Mgo3ps lab=VDD}
C {devices/lab_pin.sym} 1680 2100 0 1 {name=l_Mgo3pb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2100 0 0 {name=Mgo3n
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2020 2070 0 1 {name=l_Mgo3nd lab=gob}
C {devices/lab_pin.sym} 1980 2100 0 0 {name=l_Mgo3ng lab=go2}
C {devices/lab_pin.sym} 2020 2130 0 1 {name=l_Mgo3ns lab=go3s}
C {devices/lab_pin.sym} 2020 2100 0 1 {name=l_Mgo3nb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2340 2100 0 0 {name=Mgo4p
L=0.18
W=1.1
nf=1
mult=1
ad=0.319
pd=2.78
as=0.319
ps=2.78
nrd=0.2636 nrs=0.2636
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2360 2070 0 1 {name=l_Mgo4pd lab=go}
C {devices/lab_pin.sym} 2320 2100 0 0 {name=l_Mgo4pg lab=gob}
C {devices/lab_pin.sym} 2360 2130 0 1 {name=l_Mgo4ps lab=VDD}
C {devices/lab_pin.sym} 2360 2100 0 1 {name=l_Mgo4pb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2680 2100 0 0 {name=Mgo4n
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2700 2070 0 1 {name=l_Mgo4nd lab=go}
C {devices/lab_pin.sym} 2660 2100 0 0 {name=l_Mgo4ng lab=gob}
C {devices/lab_pin.sym} 2700 2130 0 1 {name=l_Mgo4ns lab=VSS}
C {devices/lab_pin.sym} 2700 2100 0 1 {name=l_Mgo4nb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3020 2100 0 0 {name=Mgo3q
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
C {devices/lab_pin.sym} 3040 2070 0 1 {name=l_Mgo3qd lab=gob}
C {devices/lab_pin.sym} 3000 2100 0 0 {name=l_Mgo3qg lab=TMR}
C {devices/lab_pin.sym} 3040 2130 0 1 {name=l_Mgo3qs lab=VDD}
C {devices/lab_pin.sym} 3040 2100 0 1 {name=l_Mgo3qb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3360 2100 0 0 {name=Mgo3t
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3380 2070 0 1 {name=l_Mgo3td lab=go3s}
C {devices/lab_pin.sym} 3340 2100 0 0 {name=l_Mgo3tg lab=TMR}
C {devices/lab_pin.sym} 3380 2130 0 1 {name=l_Mgo3ts lab=VSS}
C {devices/lab_pin.sym} 3380 2100 0 1 {name=l_Mgo3tb lab=VSS}
T {NAND of go2 and TMR: the ramp runs only while TMR is high, and the start pull-up holds WDG at VDD again from TMR's fall while WD is high, against the pairs rising after the pulse} 3000 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2360 0 0 {name=Mstp1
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
C {devices/lab_pin.sym} 320 2330 0 1 {name=l_Mstp1d lab=startb}
C {devices/lab_pin.sym} 280 2360 0 0 {name=l_Mstp1g lab=WD}
C {devices/lab_pin.sym} 320 2390 0 1 {name=l_Mstp1s lab=VDD}
C {devices/lab_pin.sym} 320 2360 0 1 {name=l_Mstp1b lab=VDD}
T {NAND of WD and gob: WDG is held at VDD from WD until the ramp starts} 360 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 2360 0 0 {name=Mstp2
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
C {devices/lab_pin.sym} 660 2330 0 1 {name=l_Mstp2d lab=startb}
C {devices/lab_pin.sym} 620 2360 0 0 {name=l_Mstp2g lab=gob}
C {devices/lab_pin.sym} 660 2390 0 1 {name=l_Mstp2s lab=VDD}
C {devices/lab_pin.sym} 660 2360 0 1 {name=l_Mstp2b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 2360 0 0 {name=Mstn1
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
C {devices/lab_pin.sym} 1000 2330 0 1 {name=l_Mstn1d lab=startb}
C {devices/lab_pin.sym} 960 2360 0 0 {name=l_Mstn1g lab=WD}
C {devices/lab_pin.sym} 1000 2390 0 1 {name=l_Mstn1s lab=stn}
C {devices/lab_pin.sym} 1000 2360 0 1 {name=l_Mstn1b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1320 2360 0 0 {name=Mstn2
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
C {devices/lab_pin.sym} 1340 2330 0 1 {name=l_Mstn2d lab=stn}
C {devices/lab_pin.sym} 1300 2360 0 0 {name=l_Mstn2g lab=gob}
C {devices/lab_pin.sym} 1340 2390 0 1 {name=l_Mstn2s lab=VSS}
C {devices/lab_pin.sym} 1340 2360 0 1 {name=l_Mstn2b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1660 2360 0 0 {name=Mst1p
L=0.18
W=3.2
nf=1
mult=1
ad=0.928
pd=6.98
as=0.928
ps=6.98
nrd=0.0906 nrs=0.0906
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1680 2330 0 1 {name=l_Mst1pd lab=start}
C {devices/lab_pin.sym} 1640 2360 0 0 {name=l_Mst1pg lab=startb}
C {devices/lab_pin.sym} 1680 2390 0 1 {name=l_Mst1ps lab=VDD}
C {devices/lab_pin.sym} 1680 2360 0 1 {name=l_Mst1pb lab=VDD}
T {buffers for the 208 um gate of Mstart} 1720 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2360 0 0 {name=Mst1n
L=0.15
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
C {devices/lab_pin.sym} 2020 2330 0 1 {name=l_Mst1nd lab=start}
C {devices/lab_pin.sym} 1980 2360 0 0 {name=l_Mst1ng lab=startb}
C {devices/lab_pin.sym} 2020 2390 0 1 {name=l_Mst1ns lab=VSS}
C {devices/lab_pin.sym} 2020 2360 0 1 {name=l_Mst1nb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2340 2360 0 0 {name=Mst2p
L=0.15
W=16
nf=4
mult=1
ad=2.32
pd=17.16
as=3.48
ps=25.74
nrd=0.0181 nrs=0.0181
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2360 2330 0 1 {name=l_Mst2pd lab=startg}
C {devices/lab_pin.sym} 2320 2360 0 0 {name=l_Mst2pg lab=start}
C {devices/lab_pin.sym} 2360 2390 0 1 {name=l_Mst2ps lab=VDD}
C {devices/lab_pin.sym} 2360 2360 0 1 {name=l_Mst2pb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2680 2360 0 0 {name=Mst2n
L=0.15
W=8
nf=2
mult=1
ad=1.16
pd=8.58
as=2.32
ps=17.16
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2700 2330 0 1 {name=l_Mst2nd lab=startg}
C {devices/lab_pin.sym} 2660 2360 0 0 {name=l_Mst2ng lab=start}
C {devices/lab_pin.sym} 2700 2390 0 1 {name=l_Mst2ns lab=VSS}
C {devices/lab_pin.sym} 2700 2360 0 1 {name=l_Mst2nb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1660 2620 0 0 {name=Mstart
L=0.2
W=208
nf=32
mult=1
ad=30.16
pd=217.28
as=32.045
ps=230.86
nrd=0.0014 nrs=0.0014
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1680 2590 0 1 {name=l_Mstartd lab=WDG}
C {devices/lab_pin.sym} 1640 2620 0 0 {name=l_Mstartg lab=startg}
C {devices/lab_pin.sym} 1680 2650 0 1 {name=l_Mstarts lab=VDD}
C {devices/lab_pin.sym} 1680 2620 0 1 {name=l_Mstartb lab=VDD}
T {208/0.2 nf=32: holds WDG at VDD while the rows open and about 2 pF of follower gates pull it down. 0.2 um, since it stands off VDD while WD is low, where 0.15 um would leak about 2.8 uA at ff_hot} 1720 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2620 0 0 {name=Mrest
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
C {devices/lab_pin.sym} 2020 2590 0 1 {name=l_Mrestd lab=WDG}
C {devices/lab_pin.sym} 1980 2620 0 0 {name=l_Mrestg lab=WDB}
C {devices/lab_pin.sym} 2020 2650 0 1 {name=l_Mrests lab=VSS}
C {devices/lab_pin.sym} 2020 2620 0 1 {name=l_Mrestb lab=VSS}
T {2/0.15: holders off while WD is low} 2060 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2880 0 0 {name=Mstop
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
C {devices/lab_pin.sym} 320 2850 0 1 {name=l_Mstopd lab=WDG}
C {devices/lab_pin.sym} 280 2880 0 0 {name=l_Mstopg lab=frozen_n}
C {devices/lab_pin.sym} 320 2910 0 1 {name=l_Mstops lab=ramp1}
C {devices/lab_pin.sym} 320 2880 0 1 {name=l_Mstopb lab=VSS}
T {stop switch next to WDG, so the ramp ends within one gate delay} 360 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 2880 0 0 {name=Mrun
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
C {devices/lab_pin.sym} 660 2850 0 1 {name=l_Mrund lab=ramp1}
C {devices/lab_pin.sym} 620 2880 0 0 {name=l_Mrung lab=go}
C {devices/lab_pin.sym} 660 2910 0 1 {name=l_Mruns lab=ramp2}
C {devices/lab_pin.sym} 660 2880 0 1 {name=l_Mrunb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 2880 0 0 {name=Mramp
L=4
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
C {devices/lab_pin.sym} 1000 2850 0 1 {name=l_Mrampd lab=ramp2}
C {devices/lab_pin.sym} 960 2880 0 0 {name=l_Mrampg lab=VDD}
C {devices/lab_pin.sym} 1000 2910 0 1 {name=l_Mramps lab=VSS}
C {devices/lab_pin.sym} 1000 2880 0 1 {name=l_Mrampb lab=VSS}
T {0.42/4: sets the ramp, 1.4 to 5 mV/ns on the level over the corners} 1040 2920 0 0 0.2 0.2 {}
T {Freeze detector} 300 3050 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 3140 0 0 {name=Mdetp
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
C {devices/lab_pin.sym} 320 3110 0 1 {name=l_Mdetpd lab=flipped}
C {devices/lab_pin.sym} 280 3140 0 0 {name=l_Mdetpg lab=q6}
C {devices/lab_pin.sym} 320 3170 0 1 {name=l_Mdetps lab=detvdd}
C {devices/lab_pin.sym} 320 3140 0 1 {name=l_Mdetpb lab=VDD}
T {2/0.15 against 0.42/0.3: trip near 1 V on q6. At a low level a flipped cell's nodes both sit near the bitlines, so only q leaving VVDD is seen early} 360 3180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 3140 0 0 {name=Mdeten
L=0.18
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
C {devices/lab_pin.sym} 2360 3110 0 1 {name=l_Mdetend lab=detvdd}
C {devices/lab_pin.sym} 2320 3140 0 0 {name=l_Mdeteng lab=WDB}
C {devices/lab_pin.sym} 2360 3170 0 1 {name=l_Mdetens lab=VDD}
C {devices/lab_pin.sym} 2360 3140 0 1 {name=l_Mdetenb lab=VDD}
T {4/0.18 on WDB: detector off while WD is low. q6 then sits at VVDD, which in power-down is far enough below VDD to turn on both detector devices} 2400 3180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 3140 0 0 {name=Mdetn
L=0.3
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
C {devices/lab_pin.sym} 660 3110 0 1 {name=l_Mdetnd lab=flipped}
C {devices/lab_pin.sym} 620 3140 0 0 {name=l_Mdetng lab=q6}
C {devices/lab_pin.sym} 660 3170 0 1 {name=l_Mdetns lab=VSS}
C {devices/lab_pin.sym} 660 3140 0 1 {name=l_Mdetnb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 980 3140 0 0 {name=Mfnp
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
C {devices/lab_pin.sym} 1000 3110 0 1 {name=l_Mfnpd lab=frozen_n}
C {devices/lab_pin.sym} 960 3140 0 0 {name=l_Mfnpg lab=flipped}
C {devices/lab_pin.sym} 1000 3170 0 1 {name=l_Mfnps lab=VDD}
C {devices/lab_pin.sym} 1000 3140 0 1 {name=l_Mfnpb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1320 3140 0 0 {name=Mfnn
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1340 3110 0 1 {name=l_Mfnnd lab=frozen_n}
C {devices/lab_pin.sym} 1300 3140 0 0 {name=l_Mfnng lab=flipped}
C {devices/lab_pin.sym} 1340 3170 0 1 {name=l_Mfnns lab=VSS}
C {devices/lab_pin.sym} 1340 3140 0 1 {name=l_Mfnnb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1660 3140 0 0 {name=Mfzp
L=0.18
W=2.2
nf=1
mult=1
ad=0.638
pd=4.98
as=0.638
ps=4.98
nrd=0.1318 nrs=0.1318
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1680 3110 0 1 {name=l_Mfzpd lab=FROZEN}
C {devices/lab_pin.sym} 1640 3140 0 0 {name=l_Mfzpg lab=frozen_n}
C {devices/lab_pin.sym} 1680 3170 0 1 {name=l_Mfzps lab=VDD}
C {devices/lab_pin.sym} 1680 3140 0 1 {name=l_Mfzpb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 3140 0 0 {name=Mfzn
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
C {devices/lab_pin.sym} 2020 3110 0 1 {name=l_Mfznd lab=FROZEN}
C {devices/lab_pin.sym} 1980 3140 0 0 {name=l_Mfzng lab=frozen_n}
C {devices/lab_pin.sym} 2020 3170 0 1 {name=l_Mfzns lab=VSS}
C {devices/lab_pin.sym} 2020 3140 0 1 {name=l_Mfznb lab=VSS}
