* Two cells with word line at VSS and bitlines at VVDD. In xa, q is forced and qb is read; in xb, qb is forced and q is read.
Vvvdd vvdd 0 0.8
Vsweep frac 0 0
xa vvdd vvdd 0 vvdd 0 rs_bitcell
xb vvdd vvdd 0 vvdd 0 rs_bitcell
Bforce_a xa.q 0 V=V(frac)*V(vvdd)
Bforce_b xb.qb 0 V=V(frac)*V(vvdd)
