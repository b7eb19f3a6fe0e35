* Settled VVDD of header and 256 cells at fs_hot, code 100, PD high
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice fs
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/xschem/rs_bitcell.spice
.include ../../build/xschem/rs_header.spice
.include array256.spice
.temp 70

Vdd vdd 0 1.62
Vddm vddm 0 1.62
Vio vio 0 1.62
Vhdr vdd vdd_hdr 0
xbpd vio 0 0 vio vio pd sky130_fd_sc_hd__buf_2
xbt0 0 0 0 vio vio trim0 sky130_fd_sc_hd__buf_2
xbt1 0 0 0 vio vio trim1 sky130_fd_sc_hd__buf_2
xbt2 vio 0 0 vio vio trim2 sky130_fd_sc_hd__buf_2
xhdr vddm vvdd pd trim0 trim1 trim2 rdy vdd_hdr 0 rs_header
xarr vvdd 0 array256

* Starting point from clamp_header_fs_hot and the stored checkerboard. Without the header nodes the
* operating point falls back to source stepping and every cell ends metastable.
.include ../../build/window/clamp_nodeset_fs_hot.spice

.control
op
let ivddm_na = -i(Vddm)*1e9
let ihdr_na = i(Vhdr)*1e9
echo "RESULT fs_hot $&v(vvdd) $&ivddm_na $&ihdr_na $&v(xarr.xc1_0.q) $&v(xarr.xc0_0.q)"
.endc
.end
