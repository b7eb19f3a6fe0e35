# Follower vias too close on metal2

The first drawing of the WDG follower rows put the BLB drains on the source and drain sub-row just above the VDD sources. The stacked via of BLB at x = 2.3 um and the VDD via on its track at x = 1.9 um then sat 0.13 um apart corner to corner on metal2, and both KLayout and Magic reported 12 met2.2 spacing errors, two in each row. BL and BLB now share the top sub-row, where their metal1 stubs do not overlap, and VDD stays two sub-rows down. DRC is clean, and both bitlines reach their via2 at the same height, 5.7 um below the array.
