# Sense latch resolved the wrong way under a long time step

A March C- (van de Goor) sequence run on the whole macro at sf_cold read row 12 (0xFFFF)
right after row 11 (0x0000) and returned 0x0000. The cell had kept its data and the bitlines
had split the right way (BL 1.59 V, BLB 0 V, latch inputs 1.59 and 0.90 V), yet the latch
resolved the other way. The whole-macro benches ran with a largest step of 0.5 ns, a fortieth
of the period, while the latch decides in about 0.1 ns. A step several times the latch's time
constant lets the integration of a regenerative node change sign. With a 20 ps largest step
the same read was correct.

The macro benches now place a source whose corners fall every 20 ps over each read's decision
window (0.3 ns before to 0.5 ns after SAE rises, at the corner's SAE delay), and every 40 ps
over each test pulse up to 5 ns after the corner's pulse end. The screen bench bounds its test
pulses at 20 ps. A flipping cell regenerates several times slower than the sense latch, and a
20 ps bound over both pulses of the function bench would add about 12 CPU minutes a corner at
tt, by the cost of a bounded point measured on the access bench (about 0.15 s).
Each run checks that every SAE rise and every pulse end fell inside its window and fails
otherwise. The access bench counts a read whose SAE rose outside its window as a wrong read,
so an SAE chain that fires early (the planted fault that taps WLEN) fails access_time with a
failing value. In the first CI run with the bound the bench stopped on that case instead, and
a stopped run is no catch. `make stepcheck` reruns the macro benches at sf_cold and ss_cold with every bound
halved, which is what shows that the bounds are short enough.
