* Header alone at sf_cold, code 100, PD high, array replaced by a resistor, for the starting point of clamp_array_sf_cold
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice sf
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/xschem/rs_header.spice
.temp 0

Vdd vdd 0 1.62
Vio vio 0 1.62
xbpd vio 0 0 vio vio pd sky130_fd_sc_hd__buf_2
xbt0 0 0 0 vio vio trim0 sky130_fd_sc_hd__buf_2
xbt1 0 0 0 vio vio trim1 sky130_fd_sc_hd__buf_2
xbt2 vio 0 0 vio vio trim2 sky130_fd_sc_hd__buf_2
xhdr vdd vvdd pd trim0 trim1 trim2 rdy vdd 0 rs_header
Rarray vvdd 0 1.2g
.nodeset v(xhdr.pb)={1.62-0.9} v(xhdr.nb)=0.45 v(xhdr.ref)=1.2

.control
op
print all > clamp_header_sf_cold.txt
.endc
.end
