v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 100 80 100 {}
L 4 -80 -20 -80 100 {}
L 4 80 -20 80 100 {}
T {@symname} -60 110 0 0 0.25 0.25 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=BL dir=inout}
L 4 -100 0 -80 0 {}
T {BL} -75 -4 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=BLB dir=inout}
L 4 -100 20 -80 20 {}
T {BLB} -75 16 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=WD dir=in}
L 4 -100 40 -80 40 {}
T {WD} -75 36 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=WDB dir=in}
L 4 -100 60 -80 60 {}
T {WDB} -75 56 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=WDG dir=in}
L 4 -100 80 -80 80 {}
T {WDG} -75 76 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=VDD dir=inout}
L 4 80 0 100 0 {}
T {VDD} 75 -4 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
L 4 80 20 100 20 {}
T {VSS} 75 16 0 1 0.2 0.2 {}
