Retsnap column slice, read access from the farthest word line

* Two slices, one reading 0 and one reading 1 from row 15, each with its own
* copy of rs_ctrl's read pulse, SAE taps and word-line path, so both
* polarities come from one transient.
.param vdd=1.8
.param tpch=2n
.param tphase=3n

* SUPPLIES
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vvvdd vvdd 0 {vdd}
vvss vss 0 0

* BENCH SOURCES, 100 ps edges into buf_2 pin drivers
vpch pch_src 0 pwl(0 0 {tpch} 0 {tpch+100p} {vdd})
vphase phase_src 0 pwl(0 0 {tphase} 0 {tphase+100p} {vdd})
xbpch pch_src vss vss vdd vdd pchb sky130_fd_sc_hd__buf_2
xbphase phase_src vss vss vdd vdd phase sky130_fd_sc_hd__buf_2

.subckt read_drive PHASE wl sae VDD VSS
* read pulse and SAE taps of rs_ctrl, started by the access phase of a read
xread VSS PHASE VSS VSS VDD VDD read sky130_fd_sc_hd__and2b_1
xpulse1 PHASE VSS VSS VDD VDD pulse1 sky130_fd_sc_hd__buf_2
xpulse2 pulse1 VSS VSS VDD VDD pulse2 sky130_fd_sc_hd__clkdlybuf4s50_1
xpulse3 pulse2 VSS VSS VDD VDD pulse3 sky130_fd_sc_hd__clkdlybuf4s50_1
xcut pulse1 read pulse3 VSS VSS VDD VDD cut sky130_fd_sc_hd__a21o_1
xwlen cut PHASE VSS VSS VDD VDD wlen sky130_fd_sc_hd__and2b_4
xsaedly pulse2 VSS VSS VDD VDD sae_tap sky130_fd_sc_hd__buf_2
xsaegate read sae_tap VSS VSS VDD VDD sae_int sky130_fd_sc_hd__and2_1
xsaebuf sae_int VSS VSS VDD VDD sae sky130_fd_sc_hd__buf_8

* high predecode of rs_rowdec and the three other row gates it drives
xhi wlen VDD VDD VSS VDD VSS VSS VDD VDD hi sky130_fd_sc_hd__a32o_2
xhifan1 VSS hi VSS VSS VDD VDD hifan1 sky130_fd_sc_hd__nand2_1
xhifan2 VSS hi VSS VSS VDD VDD hifan2 sky130_fd_sc_hd__nand2_1
xhifan3 VSS hi VSS VSS VDD VDD hifan3 sky130_fd_sc_hd__nand2_1

* word-line driver of rs_rowdec: row gate and buffer
xrow VDD hi VSS VSS VDD VDD wlb sky130_fd_sc_hd__nand2_1
xmp wl wlb VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn wl wlb VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* the other 15 slices on the same row: 30 access gates and their wire
cwl wl VSS 15f
xmd0 VSS wl VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmd1 VSS wl VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmd2 VSS wl VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmd3 VSS wl VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmd4 VSS wl VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmd5 VSS wl VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmd6 VSS wl VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmd7 VSS wl VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmd8 VSS wl VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmd9 VSS wl VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmd10 VSS wl VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmd11 VSS wl VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmd12 VSS wl VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmd13 VSS wl VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmd14 VSS wl VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmd15 VSS wl VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmd16 VSS wl VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmd17 VSS wl VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmd18 VSS wl VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmd19 VSS wl VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmd20 VSS wl VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmd21 VSS wl VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmd22 VSS wl VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmd23 VSS wl VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmd24 VSS wl VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmd25 VSS wl VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmd26 VSS wl VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmd27 VSS wl VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmd28 VSS wl VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmd29 VSS wl VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

* 15 more amplifiers on SAE, about 7 um of gate and 3 fF of wire each
csae sae VSS 170f

.ends

* SLICES
* Row 15 is read and the other rows stay closed. The test switches are off as in
* a read: WD and WDG at VSS, WDB at VDD.
xdrive0 phase wl0 sae0 vdd vss read_drive
xdut0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl0
+ pchb vss vdd vss vss sae0 vss sao0 saob0 vdd vvdd vss rs_slice
xdrive1 phase wl1 sae1 vdd vss read_drive
xdut1 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl1
+ pchb vss vdd vss vss sae1 vss sao1 saob1 vdd vvdd vss rs_slice

* output loads: the set-reset latch input of rs_dio
csao0 sao0 vss 3f
csaob0 saob0 vss 3f
csao1 sao1 vss 3f
csaob1 saob1 vss 3f

* Only the low node is set, and the cell pulls the other one up itself.
.ic v(xdut0.xc15.q)=0
.ic v(xdut1.xc15.qb)=0

.control
tran 5p 10n 0 10p
let half = v(vdd)[0] / 2
let big = 99
let t_wl0 = big
let t_wl1 = big
let t_sao0 = big
let t_saob0 = big
let t_sao1 = big
let t_saob1 = big
meas tran t_wl0 when v(wl0)=$&half rise=1
meas tran t_wl1 when v(wl1)=$&half rise=1
meas tran t_sao0 when v(sao0)=$&half fall=1
meas tran t_saob0 when v(saob0)=$&half fall=1
meas tran t_sao1 when v(sao1)=$&half fall=1
meas tran t_saob1 when v(saob1)=$&half fall=1

* A read counts only if its own side fell first; otherwise the figure fails.
let access0 = big
let access1 = big
if t_sao0 < t_saob0
  let access0 = (t_sao0 - t_wl0) * 1e9
end
if t_saob1 < t_sao1
  let access1 = (t_saob1 - t_wl1) * 1e9
end
let t_access_ns = access0
if access1 > access0
  let t_access_ns = access1
end
echo "access0_ns = $&access0"
echo "access1_ns = $&access1"
echo "t_access_ns = $&t_access_ns"
.endc
.end
