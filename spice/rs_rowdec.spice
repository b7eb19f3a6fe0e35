* ROW DECODER
* wacc and lacc give the bitcell access device and cwl the wire of one word
* line across the 16 slices. Only the replica word line uses them.
.subckt rs_rowdec A0 A1 A2 A3 WLEN TMR WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9
+ WL10 WL11 WL12 WL13 WL14 WL15 WLREP VDD VSS
+ wacc=0.7 lacc=0.15 cwl=16f

* ADDRESS COMPLEMENTS
xinv0 A0 VSS VSS VDD VDD a0n sky130_fd_sc_hd__inv_1
xinv1 A1 VSS VSS VDD VDD a1n sky130_fd_sc_hd__inv_1
xinv2 A2 VSS VSS VDD VDD a2n sky130_fd_sc_hd__inv_1
xinv3 A3 VSS VSS VDD VDD a3n sky130_fd_sc_hd__inv_1

* LOW PREDECODE
* TMR forces all four lines on, so the high predecode alone picks the half.
xlo0 a1n a0n TMR VSS VSS VDD VDD lo0 sky130_fd_sc_hd__a21o_1
xlo1 a1n A0 TMR VSS VSS VDD VDD lo1 sky130_fd_sc_hd__a21o_1
xlo2 A1 a0n TMR VSS VSS VDD VDD lo2 sky130_fd_sc_hd__a21o_1
xlo3 A1 A0 TMR VSS VSS VDD VDD lo3 sky130_fd_sc_hd__a21o_1

* HIGH PREDECODE
* WLEN gates the normal path here, so an address change while WLEN and TMR
* are low never reaches a word line. In a test, TMR opens the two groups
* whose A3 matches.
xhi0 WLEN a3n a2n TMR a3n VSS VSS VDD VDD hi0 sky130_fd_sc_hd__a32o_2
xhi1 WLEN a3n A2 TMR a3n VSS VSS VDD VDD hi1 sky130_fd_sc_hd__a32o_2
xhi2 WLEN A3 a2n TMR A3 VSS VSS VDD VDD hi2 sky130_fd_sc_hd__a32o_2
xhi3 WLEN A3 A2 TMR A3 VSS VSS VDD VDD hi3 sky130_fd_sc_hd__a32o_2

* ROW GATES
xrow0 lo0 hi0 VSS VSS VDD VDD wlb0 sky130_fd_sc_hd__nand2_1
xrow1 lo1 hi0 VSS VSS VDD VDD wlb1 sky130_fd_sc_hd__nand2_1
xrow2 lo2 hi0 VSS VSS VDD VDD wlb2 sky130_fd_sc_hd__nand2_1
xrow3 lo3 hi0 VSS VSS VDD VDD wlb3 sky130_fd_sc_hd__nand2_1
xrow4 lo0 hi1 VSS VSS VDD VDD wlb4 sky130_fd_sc_hd__nand2_1
xrow5 lo1 hi1 VSS VSS VDD VDD wlb5 sky130_fd_sc_hd__nand2_1
xrow6 lo2 hi1 VSS VSS VDD VDD wlb6 sky130_fd_sc_hd__nand2_1
xrow7 lo3 hi1 VSS VSS VDD VDD wlb7 sky130_fd_sc_hd__nand2_1
xrow8 lo0 hi2 VSS VSS VDD VDD wlb8 sky130_fd_sc_hd__nand2_1
xrow9 lo1 hi2 VSS VSS VDD VDD wlb9 sky130_fd_sc_hd__nand2_1
xrow10 lo2 hi2 VSS VSS VDD VDD wlb10 sky130_fd_sc_hd__nand2_1
xrow11 lo3 hi2 VSS VSS VDD VDD wlb11 sky130_fd_sc_hd__nand2_1
xrow12 lo0 hi3 VSS VSS VDD VDD wlb12 sky130_fd_sc_hd__nand2_1
xrow13 lo1 hi3 VSS VSS VDD VDD wlb13 sky130_fd_sc_hd__nand2_1
xrow14 lo2 hi3 VSS VSS VDD VDD wlb14 sky130_fd_sc_hd__nand2_1
xrow15 lo3 hi3 VSS VSS VDD VDD wlb15 sky130_fd_sc_hd__nand2_1

* WORD LINE DRIVERS
* A row carries 32 access gates and its wire, about 55 fF. The 3 um PMOS
* gives a 0.27 ns rise (10 to 90%) at ss_cold. The 1.5 um NMOS falls in
* 0.16 ns there, which keeps the test-cycle closing gap short.
xmp0 WL0 wlb0 VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn0 WL0 wlb0 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp1 WL1 wlb1 VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn1 WL1 wlb1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp2 WL2 wlb2 VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn2 WL2 wlb2 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp3 WL3 wlb3 VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn3 WL3 wlb3 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp4 WL4 wlb4 VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn4 WL4 wlb4 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp5 WL5 wlb5 VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn5 WL5 wlb5 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp6 WL6 wlb6 VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn6 WL6 wlb6 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp7 WL7 wlb7 VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn7 WL7 wlb7 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp8 WL8 wlb8 VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn8 WL8 wlb8 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp9 WL9 wlb9 VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn9 WL9 wlb9 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp10 WL10 wlb10 VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn10 WL10 wlb10 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp11 WL11 wlb11 VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn11 WL11 wlb11 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp12 WL12 wlb12 VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn12 WL12 wlb12 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp13 WL13 wlb13 VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn13 WL13 wlb13 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp14 WL14 wlb14 VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn14 WL14 wlb14 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp15 WL15 wlb15 VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn15 WL15 wlb15 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* REPLICA ROW
* The replica gate holds its low-predecode input high, as a selected row does
* in a normal access, and opens and closes on the high-predecode path alone.
* In a test the real rows can close on either input, so the replica is never
* the earlier one.
xhirep WLEN VDD VDD TMR VDD VSS VSS VDD VDD hirep sky130_fd_sc_hd__a32o_2
xhifan1 VSS hirep VSS VSS VDD VDD hifan1 sky130_fd_sc_hd__nand2_1
xhifan2 VSS hirep VSS VSS VDD VDD hifan2 sky130_fd_sc_hd__nand2_1
xhifan3 VSS hirep VSS VSS VDD VDD hifan3 sky130_fd_sc_hd__nand2_1
xrowrep VDD hirep VSS VSS VDD VDD wlbrep sky130_fd_sc_hd__nand2_1
xmprep WLREP wlbrep VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnrep WLREP wlbrep VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* REPLICA LOAD
* Dummy access gates with source and drain on VSS. Their channel is on for
* the whole pulse, which gives slightly more charge than the real gates, so
* the replica closes no earlier than a real word line.
Cwrep WLREP VSS {cwl}
xmd0 VSS WLREP VSS VSS sky130_fd_pr__nfet_01v8 W={wacc} L={lacc} ad={wacc*0.29} as={wacc*0.29} pd={2*(wacc+0.29)} ps={2*(wacc+0.29)}
xmd1 VSS WLREP VSS VSS sky130_fd_pr__nfet_01v8 W={wacc} L={lacc} ad={wacc*0.29} as={wacc*0.29} pd={2*(wacc+0.29)} ps={2*(wacc+0.29)}
xmd2 VSS WLREP VSS VSS sky130_fd_pr__nfet_01v8 W={wacc} L={lacc} ad={wacc*0.29} as={wacc*0.29} pd={2*(wacc+0.29)} ps={2*(wacc+0.29)}
xmd3 VSS WLREP VSS VSS sky130_fd_pr__nfet_01v8 W={wacc} L={lacc} ad={wacc*0.29} as={wacc*0.29} pd={2*(wacc+0.29)} ps={2*(wacc+0.29)}
xmd4 VSS WLREP VSS VSS sky130_fd_pr__nfet_01v8 W={wacc} L={lacc} ad={wacc*0.29} as={wacc*0.29} pd={2*(wacc+0.29)} ps={2*(wacc+0.29)}
xmd5 VSS WLREP VSS VSS sky130_fd_pr__nfet_01v8 W={wacc} L={lacc} ad={wacc*0.29} as={wacc*0.29} pd={2*(wacc+0.29)} ps={2*(wacc+0.29)}
xmd6 VSS WLREP VSS VSS sky130_fd_pr__nfet_01v8 W={wacc} L={lacc} ad={wacc*0.29} as={wacc*0.29} pd={2*(wacc+0.29)} ps={2*(wacc+0.29)}
xmd7 VSS WLREP VSS VSS sky130_fd_pr__nfet_01v8 W={wacc} L={lacc} ad={wacc*0.29} as={wacc*0.29} pd={2*(wacc+0.29)} ps={2*(wacc+0.29)}
xmd8 VSS WLREP VSS VSS sky130_fd_pr__nfet_01v8 W={wacc} L={lacc} ad={wacc*0.29} as={wacc*0.29} pd={2*(wacc+0.29)} ps={2*(wacc+0.29)}
xmd9 VSS WLREP VSS VSS sky130_fd_pr__nfet_01v8 W={wacc} L={lacc} ad={wacc*0.29} as={wacc*0.29} pd={2*(wacc+0.29)} ps={2*(wacc+0.29)}
xmd10 VSS WLREP VSS VSS sky130_fd_pr__nfet_01v8 W={wacc} L={lacc} ad={wacc*0.29} as={wacc*0.29} pd={2*(wacc+0.29)} ps={2*(wacc+0.29)}
xmd11 VSS WLREP VSS VSS sky130_fd_pr__nfet_01v8 W={wacc} L={lacc} ad={wacc*0.29} as={wacc*0.29} pd={2*(wacc+0.29)} ps={2*(wacc+0.29)}
xmd12 VSS WLREP VSS VSS sky130_fd_pr__nfet_01v8 W={wacc} L={lacc} ad={wacc*0.29} as={wacc*0.29} pd={2*(wacc+0.29)} ps={2*(wacc+0.29)}
xmd13 VSS WLREP VSS VSS sky130_fd_pr__nfet_01v8 W={wacc} L={lacc} ad={wacc*0.29} as={wacc*0.29} pd={2*(wacc+0.29)} ps={2*(wacc+0.29)}
xmd14 VSS WLREP VSS VSS sky130_fd_pr__nfet_01v8 W={wacc} L={lacc} ad={wacc*0.29} as={wacc*0.29} pd={2*(wacc+0.29)} ps={2*(wacc+0.29)}
xmd15 VSS WLREP VSS VSS sky130_fd_pr__nfet_01v8 W={wacc} L={lacc} ad={wacc*0.29} as={wacc*0.29} pd={2*(wacc+0.29)} ps={2*(wacc+0.29)}
xmd16 VSS WLREP VSS VSS sky130_fd_pr__nfet_01v8 W={wacc} L={lacc} ad={wacc*0.29} as={wacc*0.29} pd={2*(wacc+0.29)} ps={2*(wacc+0.29)}
xmd17 VSS WLREP VSS VSS sky130_fd_pr__nfet_01v8 W={wacc} L={lacc} ad={wacc*0.29} as={wacc*0.29} pd={2*(wacc+0.29)} ps={2*(wacc+0.29)}
xmd18 VSS WLREP VSS VSS sky130_fd_pr__nfet_01v8 W={wacc} L={lacc} ad={wacc*0.29} as={wacc*0.29} pd={2*(wacc+0.29)} ps={2*(wacc+0.29)}
xmd19 VSS WLREP VSS VSS sky130_fd_pr__nfet_01v8 W={wacc} L={lacc} ad={wacc*0.29} as={wacc*0.29} pd={2*(wacc+0.29)} ps={2*(wacc+0.29)}
xmd20 VSS WLREP VSS VSS sky130_fd_pr__nfet_01v8 W={wacc} L={lacc} ad={wacc*0.29} as={wacc*0.29} pd={2*(wacc+0.29)} ps={2*(wacc+0.29)}
xmd21 VSS WLREP VSS VSS sky130_fd_pr__nfet_01v8 W={wacc} L={lacc} ad={wacc*0.29} as={wacc*0.29} pd={2*(wacc+0.29)} ps={2*(wacc+0.29)}
xmd22 VSS WLREP VSS VSS sky130_fd_pr__nfet_01v8 W={wacc} L={lacc} ad={wacc*0.29} as={wacc*0.29} pd={2*(wacc+0.29)} ps={2*(wacc+0.29)}
xmd23 VSS WLREP VSS VSS sky130_fd_pr__nfet_01v8 W={wacc} L={lacc} ad={wacc*0.29} as={wacc*0.29} pd={2*(wacc+0.29)} ps={2*(wacc+0.29)}
xmd24 VSS WLREP VSS VSS sky130_fd_pr__nfet_01v8 W={wacc} L={lacc} ad={wacc*0.29} as={wacc*0.29} pd={2*(wacc+0.29)} ps={2*(wacc+0.29)}
xmd25 VSS WLREP VSS VSS sky130_fd_pr__nfet_01v8 W={wacc} L={lacc} ad={wacc*0.29} as={wacc*0.29} pd={2*(wacc+0.29)} ps={2*(wacc+0.29)}
xmd26 VSS WLREP VSS VSS sky130_fd_pr__nfet_01v8 W={wacc} L={lacc} ad={wacc*0.29} as={wacc*0.29} pd={2*(wacc+0.29)} ps={2*(wacc+0.29)}
xmd27 VSS WLREP VSS VSS sky130_fd_pr__nfet_01v8 W={wacc} L={lacc} ad={wacc*0.29} as={wacc*0.29} pd={2*(wacc+0.29)} ps={2*(wacc+0.29)}
xmd28 VSS WLREP VSS VSS sky130_fd_pr__nfet_01v8 W={wacc} L={lacc} ad={wacc*0.29} as={wacc*0.29} pd={2*(wacc+0.29)} ps={2*(wacc+0.29)}
xmd29 VSS WLREP VSS VSS sky130_fd_pr__nfet_01v8 W={wacc} L={lacc} ad={wacc*0.29} as={wacc*0.29} pd={2*(wacc+0.29)} ps={2*(wacc+0.29)}
xmd30 VSS WLREP VSS VSS sky130_fd_pr__nfet_01v8 W={wacc} L={lacc} ad={wacc*0.29} as={wacc*0.29} pd={2*(wacc+0.29)} ps={2*(wacc+0.29)}
xmd31 VSS WLREP VSS VSS sky130_fd_pr__nfet_01v8 W={wacc} L={lacc} ad={wacc*0.29} as={wacc*0.29} pd={2*(wacc+0.29)} ps={2*(wacc+0.29)}
.ends
