* CONTROL
.subckt rs_ctrl CLK CE WE TM A0 A1 A2 A3 PD VGOOD WLREP FROZEN AL0 AL1 AL2 AL3
+ WLEN TMR PCHB SAE WEN WD WDB RDY TOK VDD VSS

* CLOCK AND POWER-DOWN
xclkbuf CLK VSS VSS VDD VDD clock sky130_fd_sc_hd__clkbuf_2
xpdinv PD VSS VSS VDD VDD pd_n sky130_fd_sc_hd__inv_1

* READY SYNCHRONISER
xsync1 clock VGOOD pd_n VSS VSS VDD VDD ready_meta sky130_fd_sc_hd__dfrtp_1
xsync2 clock ready_meta pd_n VSS VSS VDD VDD ready sky130_fd_sc_hd__dfrtp_1
xrdybuf ready VSS VSS VDD VDD RDY sky130_fd_sc_hd__buf_2

* INPUT FLOPS
* The enable flop takes CE only with RDY already set before the edge, and is
* cleared by PD, so no access starts in the cycle that sets RDY or resumes
* after a short PD pulse.
xcegate CE ready VSS VSS VDD VDD ce_ready sky130_fd_sc_hd__and2_1
xcef clock ce_ready pd_n VSS VSS VDD VDD ce_q sky130_fd_sc_hd__dfrtp_1
xwef clock WE VSS VSS VDD VDD we_q sky130_fd_sc_hd__dfxtp_1
xtmf clock TM VSS VSS VDD VDD tm_q sky130_fd_sc_hd__dfxtp_1
xa0f clock A0 VSS VSS VDD VDD AL0 sky130_fd_sc_hd__dfxtp_1
xa1f clock A1 VSS VSS VDD VDD AL1 sky130_fd_sc_hd__dfxtp_1
xa2f clock A2 VSS VSS VDD VDD AL2 sky130_fd_sc_hd__dfxtp_1
xa3f clock A3 VSS VSS VDD VDD AL3 sky130_fd_sc_hd__dfxtp_1

* DELAYED CLOCK
* Every opening edge is gated by clock_late, so no row, PCHB or WD edge can
* follow a flop while it changes. The dlygate4sd3 alone gets faster at
* ss_cold than at tt while the flops get slower, so the second stage is a
* clkdlybuf4s50, which slows with the flops.
xclkd1 clock VSS VSS VDD VDD clock_mid sky130_fd_sc_hd__dlygate4sd3_1
xclkd2 clock_mid VSS VSS VDD VDD clock_late sky130_fd_sc_hd__clkdlybuf4s50_1

* ACCESS PHASE
xacc ce_q clock_late pd_n VSS VSS VDD VDD access sky130_fd_sc_hd__and3_1
xtminv tm_q VSS VSS VDD VDD tm_n sky130_fd_sc_hd__inv_1
xnormal access tm_n VSS VSS VDD VDD normal sky130_fd_sc_hd__and2_1
xtest tm_q ce_q pd_n VSS VSS VDD VDD test sky130_fd_sc_hd__and3_1

* WORD LINE ENABLE AND WRITE ENABLE
xwlen normal sae_n VSS VSS VDD VDD WLEN sky130_fd_sc_hd__and2_2
xwen normal we_q VSS VSS VDD VDD WEN sky130_fd_sc_hd__and2_4

* SENSE ENABLE
* Three clkdlybuf4s50 stages from WLEN put SAE 1.2 ns after the word line at
* tt and 1.9 ns at ss_cold. SAE latches through the o21a feedback and holds
* until clock_late falls. WLEN is cut from the buffered SAE, so the row
* closes only after the amplifiers have seen SAE rise.
xread we_q normal VSS VSS VDD VDD read sky130_fd_sc_hd__and2b_1
xchain1 WLEN VSS VSS VDD VDD chain1 sky130_fd_sc_hd__clkdlybuf4s50_1
xchain2 chain1 VSS VSS VDD VDD chain2 sky130_fd_sc_hd__clkdlybuf4s50_1
xchain3 chain2 VSS VSS VDD VDD chain3 sky130_fd_sc_hd__clkdlybuf4s50_1
xsaelatch chain3 sae_latch read VSS VSS VDD VDD sae_latch sky130_fd_sc_hd__o21a_1
xsaebuf sae_latch VSS VSS VDD VDD SAE sky130_fd_sc_hd__buf_8
xsaeinv SAE VSS VSS VDD VDD sae_n sky130_fd_sc_hd__inv_1

* WORD LINE CLOSED DETECT
* Skewed inverter. The 4 um NMOS against a 0.42/0.5 PMOS puts the trip at
* 0.5 to 0.6 V over the corners, far below a kit gate. The weak pull-up then
* holds wlrep_high until WLREP is under 0.2 V, 0.4 ns later at ff_hot. The
* NMOS gate adds a few fF to WLREP, which keeps the replica behind the rows.
xmdetp wlrep_low WLREP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdetn wlrep_low WLREP VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdetinv wlrep_low VSS VSS VDD VDD wlrep_high sky130_fd_sc_hd__inv_1

* TEST PULSE
* WD opens with clock_late and is then held by wlrep_high, so it closes only
* after every word line of the half is down. TMR opens after WD and closes
* with clock_late or at the end of the flip time.
xwd clock_late wlrep_high test VSS VSS VDD VDD wd_int sky130_fd_sc_hd__o21a_2
xwdbinv wd_int VSS VSS VDD VDD WDB sky130_fd_sc_hd__inv_8
xwdinv wd_int VSS VSS VDD VDD wd_n sky130_fd_sc_hd__inv_8

* WD driver, four 10/5 um legs. WD carries the link gates of 16 slices and
* the replica's links and precharge, and must be near full swing before the
* first row opens.
xmwdp0 WD wd_n VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwdn0 WD wd_n VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmwdp1 WD wd_n VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwdn1 WD wd_n VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmwdp2 WD wd_n VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwdn2 WD wd_n VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmwdp3 WD wd_n VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwdn3 WD wd_n VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* TMR waits four delay cells after WD, so rs_wdref has WDG at VDD, and every
* linked pair above the test window, before a row opens.
xwddly1 WD VSS VSS VDD VDD wd_delay1 sky130_fd_sc_hd__dlygate4sd3_1
xwddly2 wd_delay1 VSS VSS VDD VDD wd_delay2 sky130_fd_sc_hd__dlygate4sd3_1
xwddly3 wd_delay2 VSS VSS VDD VDD wd_delay3 sky130_fd_sc_hd__dlygate4sd3_1
xwddly4 wd_delay3 VSS VSS VDD VDD wd_delayed sky130_fd_sc_hd__dlygate4sd3_1

* FLIP TIME
* The pulse ends three delay cells after FROZEN, which gives the cells below
* the frozen level time to flip, or with clock_late if that comes first.
xflip1 FROZEN VSS VSS VDD VDD flip1 sky130_fd_sc_hd__dlygate4sd3_1
xflip2 flip1 VSS VSS VDD VDD flip2 sky130_fd_sc_hd__dlygate4sd3_1
xflip3 flip2 VSS VSS VDD VDD flip_done sky130_fd_sc_hd__dlygate4sd3_1

* The end is held by the o21a feedback until clock_late falls. Once the rows
* close the replica resets and FROZEN falls, and without the hold TMR opened
* the rows again for about 2 ns at ff_hot.
xflipend flip_done flip_end clock_late VSS VSS VDD VDD flip_end sky130_fd_sc_hd__o21a_1
xtmr flip_end wd_delayed clock_late pd_n VSS VSS VDD VDD TMR sky130_fd_sc_hd__and4b_2

* TEST DONE FLAG
* TOK is clocked only when the flip time ends while clock_late is still high
* in a test cycle.
* It is cleared by PD and by a pulse at the start of every test, between WD
* and wd_delayed, before any row can open.
xtokclk flip_end clock_late test VSS VSS VDD VDD tok_clock sky130_fd_sc_hd__and3_1
xtokclr wd_delayed WD VSS VSS VDD VDD tok_clear sky130_fd_sc_hd__and2b_1
xtokrst tok_clear PD VSS VSS VDD VDD tok_reset_n sky130_fd_sc_hd__nor2_1
xtokf tok_clock VDD tok_reset_n VSS VSS VDD VDD tok_q sky130_fd_sc_hd__dfrtp_1
xtokbuf tok_q VSS VSS VDD VDD TOK sky130_fd_sc_hd__buf_2

* PRECHARGE
* PCHB stays high while any row can be on, while the driven WD is above the
* gate threshold, and while PD is set.
xpch PD access wlrep_high WD VSS VSS VDD VDD PCHB sky130_fd_sc_hd__or4_4
.ends
