# Bitline metal2 pieces in the cell broke the IR budget

The first rework of the bitline wiring kept each cell's via1 at the bitline contact and its via2 1.2 um higher, joined by a short metal2 piece, and dropped the continuous metal2 beside the VSS and VVDD straps. The extraction fell by 3.8 fF a line, but the farthest row's metal2 piece was now in series with the metal3 strap, and the estimate at 0.6 mA reached 2.07 mV against the 2 mV budget. The via2 now sits on the via1 of the bitline contact, so the cell has no bitline metal2 beyond the via covers, and the metal3 strap over the array is 1.0 um wide. The estimate is 1.83 mV.
