# One reset device could not rewrite the replica's weak cell

The replica cells were first rewritten to 5/3 by one 1/0.15 NMOS per cell, gated by WDB. The replica cells are eight copies of the array cell, so after a test the flipped weak cell was held by eight pull-ups and the reset lost. FROZEN stayed high while WD was low, and the next cycle clocked TOK high after a test cycle that never reached the freeze (tok_short read 1 at tt).

The reset is now eight copies of the 1/0.15 device on each cell, and TOK is clocked only in a test cycle (and3 of flip_done, clock_late and test).
