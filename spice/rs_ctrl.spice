* CONTROL
.subckt rs_ctrl CLK CE WE TM A0 A1 A2 A3 PD VGOOD WLREP AL0 AL1 AL2 AL3
+ WLEN TMR PCHB SAE WEN WD WDB RDY VDD VSS

* CLOCK AND POWER-DOWN
xclkbuf CLK VSS VSS VDD VDD clock sky130_fd_sc_hd__clkbuf_2
xpdinv PD VSS VSS VDD VDD pdn sky130_fd_sc_hd__inv_1

* READY SYNCHRONISER
xsync1 clock VGOOD pdn VSS VSS VDD VDD ready1 sky130_fd_sc_hd__dfrtp_1
xsync2 clock ready1 pdn VSS VSS VDD VDD ready sky130_fd_sc_hd__dfrtp_1
xrdybuf ready VSS VSS VDD VDD RDY sky130_fd_sc_hd__buf_2

* INPUT FLOPS
* The enable flop takes CE only with RDY already set before the edge, and is
* cleared by PD, so no access starts in the cycle that sets RDY or resumes
* after a short PD pulse.
xcegate CE ready VSS VSS VDD VDD cegate sky130_fd_sc_hd__and2_1
xcef clock cegate pdn VSS VSS VDD VDD cel sky130_fd_sc_hd__dfrtp_1
xwef clock WE VSS VSS VDD VDD wel sky130_fd_sc_hd__dfxtp_1
xtmf clock TM VSS VSS VDD VDD tml sky130_fd_sc_hd__dfxtp_1
xa0f clock A0 VSS VSS VDD VDD AL0 sky130_fd_sc_hd__dfxtp_1
xa1f clock A1 VSS VSS VDD VDD AL1 sky130_fd_sc_hd__dfxtp_1
xa2f clock A2 VSS VSS VDD VDD AL2 sky130_fd_sc_hd__dfxtp_1
xa3f clock A3 VSS VSS VDD VDD AL3 sky130_fd_sc_hd__dfxtp_1

* DELAYED CLOCK
* Every opening edge is gated by clock_late. Its delay covers clock to Q of the
* flops and the low predecode, so nothing opens while the flops change.
xclkd1 clock VSS VSS VDD VDD clock_mid sky130_fd_sc_hd__dlygate4sd3_1
xclkd2 clock_mid VSS VSS VDD VDD clock_late sky130_fd_sc_hd__dlygate4sd3_1

* ACCESS PHASE
xacc cel clock_late pdn VSS VSS VDD VDD acc sky130_fd_sc_hd__and3_1
xtminv tml VSS VSS VDD VDD tmln sky130_fd_sc_hd__inv_1
xnrm acc tmln VSS VSS VDD VDD nrm sky130_fd_sc_hd__and2_1
xten tml cel pdn VSS VSS VDD VDD ten sky130_fd_sc_hd__and3_1

* WORD LINE ENABLE AND WRITE ENABLE
xwlen nrm saen VSS VSS VDD VDD WLEN sky130_fd_sc_hd__and2_2
xwen nrm wel VSS VSS VDD VDD WEN sky130_fd_sc_hd__and2_4

* SENSE ENABLE
* The chain starts at WLEN. SAE latches through the o21a feedback and holds
* until clock_late falls. WLEN is cut from the buffered SAE, so the row
* closes only after the amplifiers have seen SAE rise.
xrph wel nrm VSS VSS VDD VDD rph sky130_fd_sc_hd__and2b_1
xchain1 WLEN VSS VSS VDD VDD chain1 sky130_fd_sc_hd__clkdlybuf4s50_1
xchain2 chain1 VSS VSS VDD VDD chain2 sky130_fd_sc_hd__clkdlybuf4s50_1
xchain3 chain2 VSS VSS VDD VDD chain3 sky130_fd_sc_hd__clkdlybuf4s50_1
xsael chain3 sael rph VSS VSS VDD VDD sael sky130_fd_sc_hd__o21a_1
xsaeinv SAE VSS VSS VDD VDD saen sky130_fd_sc_hd__inv_1
xsaebuf sael VSS VSS VDD VDD SAE sky130_fd_sc_hd__buf_8

* WORD LINE CLOSED DETECT
* Skewed inverter, output high once WLREP is below about 0.55 V. The weak
* pull-up then delays the release until WLREP has fallen well under 0.2 V.
xmdetp wlrlow WLREP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdetn wlrlow WLREP VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdetinv wlrlow VSS VSS VDD VDD wlrhigh sky130_fd_sc_hd__inv_1

* TEST PULSE
* WD opens with clock_late and is held by wlrhigh after clock_late falls, so it closes
* only after every word line of the half is down. TMR opens a delay cell
* after WD and closes with clock_late.
xwd clock_late wlrhigh ten VSS VSS VDD VDD wdi sky130_fd_sc_hd__o21a_1
xwdbinv wdi VSS VSS VDD VDD WDB sky130_fd_sc_hd__inv_4
xwdinv wdi VSS VSS VDD VDD wdn sky130_fd_sc_hd__inv_1
xwdbuf wdn VSS VSS VDD VDD WD sky130_fd_sc_hd__inv_4
xwddly WD VSS VSS VDD VDD wddly sky130_fd_sc_hd__dlygate4sd1_1
xtmr wddly clock_late pdn VSS VSS VDD VDD TMR sky130_fd_sc_hd__and3_2

* PRECHARGE
* PCHB stays high while any row or the link can be on, and while PD is set.
xpch PD acc wlrhigh wdi VSS VSS VDD VDD PCHB sky130_fd_sc_hd__or4_4
.ends
