v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 60 80 60 {}
L 4 -80 -20 -80 60 {}
L 4 80 -20 80 60 {}
T {@symname} -60 70 0 0 0.25 0.25 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=BL dir=inout}
L 4 -100 0 -80 0 {}
T {BL} -75 -4 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=BLB dir=inout}
L 4 -100 20 -80 20 {}
T {BLB} -75 16 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=WL dir=in}
L 4 -100 40 -80 40 {}
T {WL} -75 36 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=VVDD dir=inout}
L 4 80 0 100 0 {}
T {VVDD} 75 -4 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
L 4 80 20 100 20 {}
T {VSS} 75 16 0 1 0.2 0.2 {}
