* DATA IN AND OUT
.subckt rs_dio CLK D DIN SAO SAOB Q VDD VSS

* DATA FLOP
xdinf CLK D VSS VSS VDD VDD DIN sky130_fd_sc_hd__dfxtp_1

* OUTPUT LATCH
* SAOB low sets, SAO low resets, both high hold. The sense amplifier keeps
* both high while SAE is low, so Q needs no timing against SAE.
xset SAOB qbi VSS VSS VDD VDD qi sky130_fd_sc_hd__nand2_1
xreset SAO qi VSS VSS VDD VDD qbi sky130_fd_sc_hd__nand2_1
xqbuf qi VSS VSS VDD VDD Q sky130_fd_sc_hd__buf_2
.ends
