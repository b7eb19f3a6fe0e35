* Array current of 256 rs_bitcell against VVDD at ff_hot
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.include ../../build/xschem/rs_bitcell.spice
.include array256.spice
.temp 70

Vvvdd vvdd 0 1.2
xarr vvdd 0 array256
.include array256_pattern.spice

.control
set wr_singlescale
set wr_vecnames
dc Vvvdd 1.2 0.3 -0.05
let iarr_na = -i(Vvvdd)*1e9
let q_one = v(xarr.xc1_0.q)
let q_zero = v(xarr.xc0_0.q)
wrdata leak_ff_hot.dat iarr_na q_one q_zero
.endc
.end
