* Hold butterfly of rs_bitcell against VVDD at fs_hot
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice fs
.include ../../build/xschem/rs_bitcell.spice
.include hold_cells.spice
.temp 70

.control
set wr_singlescale
set wr_vecnames
let vlist = vector(17)*0.05 + 0.4
let k = 0
while k < 17
  let v = vlist[k]
  alter Vvvdd dc = $&v
  dc Vsweep 0 1 0.002
  wrdata hold_fs_hot_{$&k}.dat v(xa.qb) v(xb.q)
  let k = k + 1
end
.endc
.end
