# Bitline via2 too close to the next slice on metal3

In the earlier drawing the bitlines stepped up to metal3 through a via2 at x = 0.3 um (BL) and 2.7 um (BLB) above the precharge, 0.4 um apart in y. In two abutted slices the metal3 cover of one slice's BL via2 then sat about 0.23 um from that of its left neighbour's BLB via2, below the 0.3 um metal3 spacing. Sign-off checks one slice on its own, so DRC passed. The bitlines now reach metal3 at x = 0.7 and 2.3 um in the periphery, and the wide metal3 stays 0.2 um inside both slice edges.
