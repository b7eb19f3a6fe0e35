# The freeze detector on qb fired late at low levels

The first detector was an inverter on qb of the replica's weak cell, tripping near 0.8 V. At ss_cold the level near the freeze is about 0.64 V, and a cell that has lost its state there first settles with both nodes near the bitlines (q at 0.60 to 0.72 V). qb stayed below the trip for about 9 ns after the cell had flipped, while the ramp went on. The frozen level landed at 5% of the window, and in the bridged column a nominal minority cell followed the bridged one, since the column had run at 6/2 for 12 ns (scratch run with rs_wdref and two columns on ideal WD, WDB and TMR).

The detector now watches q, which leaves VVDD as soon as the cell flips, through an inverter with a trip near 1 V (2/0.15 pull-up against 0.42/0.3). The same run froze at 57% of the window at ss_cold and the minority cells kept their data.
