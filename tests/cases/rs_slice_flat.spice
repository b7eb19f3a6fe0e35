* Excerpt in the form of Magic's flat extraction of rs_slice: the devices of three cells, each
* beside its mirror device, which must not be taken for it.
.subckt rs_slice WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WD WDB WDG WEN SAE DIN SAO SAOB VDD VVDD VSS
X89 xc0_qb xc0_q VSS VSS sky130_fd_pr__nfet_01v8 ad=0.22225 pd=1.76 as=0.42 ps=2 w=1.4 l=0.15
X139 VSS xc0_qb xc0_q VSS sky130_fd_pr__nfet_01v8 ad=0.42 pd=2 as=0.22225 ps=1.76 w=1.4 l=0.15
X2 xc9_qb WL9 blb VSS sky130_fd_pr__nfet_01v8 ad=0.22225 pd=1.76 as=0.203 ps=1.98 w=0.7 l=0.15
X201 xc9_q WL9 bl VSS sky130_fd_pr__nfet_01v8 ad=0.22225 pd=1.76 as=0.203 ps=1.98 w=0.7 l=0.15
X300 xc15_q xc15_qb VVDD VVDD sky130_fd_pr__pfet_01v8 ad=0.1197 pd=1.41 as=0.126 ps=1.02 w=0.42 l=0.15
X305 VVDD xc15_q xc15_qb VVDD sky130_fd_pr__pfet_01v8 ad=0.126 pd=1.02 as=0.1197 ps=1.41 w=0.42 l=0.15
.ends
