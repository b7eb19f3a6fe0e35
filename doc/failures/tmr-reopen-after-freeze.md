# Test pulse opened the rows again after it ended

At ff_hot TMR fell three delay cells after FROZEN, as designed, and then rose again 1.5 ns later for about 2 ns, so the eight rows of the half opened a second time inside the same test cycle (WL0 from 1604.7 to 1606.6 ns in a function run on the extracted slice). Once the rows close, the replica resets and FROZEN falls, and three delay cells later flip_done fell while clock_late and wd_delayed were still high, so the and4b opened TMR again until FROZEN came back. The glitch was already in the schematic macro (CI run of commit 8773a02: TMR fell at 1597.8 ns, rose at 1599.1 ns and fell again at 1601.0 ns) and no bench counted it, since the function bench took the first fall of TMR as the pulse end and the cells held their data through the short second pulse.

The end of the flip time is now held by an o21a feedback on clock_late (flip_end), so TMR stays low until CLK falls, and TOK is clocked from the same held signal.
