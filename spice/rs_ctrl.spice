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

* READ AND WRITE PULSES
* One chain from the access phase sets both pulses. A read's row opens with
* the phase and closes one buffer later, and SAE fires a delay cell and a
* buffer later, so it follows the row's close at every corner and the pair
* swings only by the split that the amplifier needs. A write's driver (WEN)
* opens with the phase, and its row only from the second tap, through four
* gates (1.07 ns after a read's row at tt), so the written line is down
* before the cell opens and the other line is drained only while the cell
* flips. The write's row and WEN close at the fifth tap: the row's opening
* takes about a delay cell, and at ss_cold a close at the fourth tap left a
* row of 0.57 ns, or none. The chain is not cut by its own taps, so each tap
* stays high to the end of the phase and needs no latch. The read's row pulse is a few
* hundred picoseconds, so WLEN and the high predecode are strong gates that
* pass it whole (on 1x gates it was lost at ff_hot).
xread we_q normal VSS VSS VDD VDD read sky130_fd_sc_hd__and2b_1
xpulse1 normal VSS VSS VDD VDD pulse1 sky130_fd_sc_hd__buf_2
xpulse2 pulse1 VSS VSS VDD VDD pulse2 sky130_fd_sc_hd__clkdlybuf4s50_1
xpulse3 pulse2 VSS VSS VDD VDD pulse3 sky130_fd_sc_hd__clkdlybuf4s50_1
* The fourth and fifth taps run in a write alone, so a read does not switch
* them.
xwtap pulse3 we_q VSS VSS VDD VDD pulse3w sky130_fd_sc_hd__and2_1
xpulse4 pulse3w VSS VSS VDD VDD pulse4 sky130_fd_sc_hd__clkdlybuf4s50_1
xpulse5 pulse4 VSS VSS VDD VDD pulse5 sky130_fd_sc_hd__clkdlybuf4s50_1
* write_wait holds a write's row shut until the second tap. It is set from
* the clock edge, long before the phase, and is always low in a read. It
* enters the cut through the a21o's B1 input with the fifth tap, so a read's
* row opens through WLEN's B input and closes through A1 and A2 alone. The
* read's pulse is set by the phase, pulse1 and the read signal, so none of
* them carries a gate that a read does not need: three first cuts that put
* a third input on WLEN, an a211o in the cut, or one more gate on the phase
* and the read signal moved the least split at fs_hot by 56 to 102 mV.
xwait pulse2 we_q VSS VSS VDD VDD write_wait sky130_fd_sc_hd__and2b_1
xwshut pulse5 write_wait VSS VSS VDD VDD write_shut sky130_fd_sc_hd__or2_1
xcut pulse1 read write_shut VSS VSS VDD VDD cut sky130_fd_sc_hd__a21o_1
xwlen cut normal VSS VSS VDD VDD WLEN sky130_fd_sc_hd__and2b_4

* SENSE ENABLE
xsaedly pulse2 VSS VSS VDD VDD sae_tap sky130_fd_sc_hd__buf_2
xsaegate read sae_tap VSS VSS VDD VDD sae_int sky130_fd_sc_hd__and2_1
xsaebuf sae_int VSS VSS VDD VDD SAE sky130_fd_sc_hd__buf_8

* The access hold keeps the precharge off from the phase to the third tap
* in a read, after SAE has risen, and to the fifth in a write, when WEN and
* the row close; WLREP keeps it off until the row is down. WEN is the hold
* and the latched WE, so it opens with the phase, and PCHB, so the write
* driver never pulls against a precharge that is still on (with WEN rising
* 11 ps after PCHB the supply current at tt was 0.4 uA higher). The
* amplifiers' isolation devices are off while SAE is high, so the latch never
* sees the precharge.
xholdtap pulse3 pulse5 we_q VSS VSS VDD VDD hold_tap sky130_fd_sc_hd__mux2_1
xhold hold_tap normal VSS VSS VDD VDD access_hold sky130_fd_sc_hd__and2b_1
xwen access_hold we_q PCHB VSS VSS VDD VDD WEN sky130_fd_sc_hd__and3_4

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

* PCHB rises two delay cells after WD, once WDG is up, and TMR two cells
* later, so rs_wdref has WDG at VDD, and every linked pair above the test
* window, before a row opens. WDG's fast rise lifts floating pairs above VDD
* through the followers' gates, so the precharge stays on while it rises.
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
* PCHB stays high from the access phase until its hold tap, while any row can
* be on, from two cells after WD rises to two cells after it falls, and while
* PD is set.
xpch PD access_hold wlrep_high wd_delay2 VSS VSS VDD VDD PCHB sky130_fd_sc_hd__or4_4
.ends
