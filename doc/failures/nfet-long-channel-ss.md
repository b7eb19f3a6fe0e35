# nfet_01v8 at L = 20 um fails at ss

An operating point at ss failed at its first step, at any temperature, even with every source at 0 V. A search over the header's device sizes found that nfet_01v8 with W = 0.42 and L = 20 fails alone at ss, while L = 16 and shorter work at every corner. The triode chain and the detector sinks now use L = 15 and L = 8.
