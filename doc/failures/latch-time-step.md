# Sense latch resolved the wrong way under a long time step

A March C- (van de Goor) sequence run on the whole macro at sf_cold read row 12 (0xFFFF)
right after row 11 (0x0000) and returned 0x0000. The cell had kept its data and the bitlines
had split the right way (BL 1.59 V, BLB 0 V, latch inputs 1.59 and 0.90 V), yet the latch
resolved the other way. The whole-macro benches ran with a largest step of 0.5 ns, a fortieth
of the period, while the latch decides in about 0.1 ns. A step several times the latch's time
constant lets the integration of a regenerative node change sign. With a 20 ps largest step
the same read was correct.

The macro benches now place a source with corners over each read's decision window (0.3 ns
before to 0.5 ns after SAE rises, at the corner's SAE delay), which holds every step there to
20 ps, and over each test pulse up to 5 ns after the corner's pulse end, which holds it to 40 ps. The screen bench bounds its test
pulses at 20 ps. A flipping cell regenerates several times slower than the sense latch, and a
20 ps bound over both pulses of the function bench would add about 12 CPU minutes a corner at
tt, by the cost of a bounded point measured on the access bench (about 0.15 s).
Each run checks that every SAE rise and every pulse end fell inside its window and fails
otherwise. The access bench counts a read whose SAE rose outside its window as a wrong read,
so an SAE chain that fires early (the planted fault that taps WLEN) fails access_time with a
failing value. In the first CI run with the bound the bench stopped on that case instead, and
a stopped run is no catch. `make stepcheck` reruns the macro benches at sf_cold and ss_cold with every bound
halved, which is what shows that the bounds are short enough.

The corners were first spaced at the bound itself. After a breakpoint ngspice restarts at a
tenth of the gap to the next one and at most doubles each step, so 20 ps corners gave steps of
4.5 ps on average and the bound cost four times the points it needed. The corners are now
spaced 1.8 times the bound, which keeps every step within it. In the screen bench at tt on the
extracted slice the longest step inside the test pulses was 19.1 ps under a 20 ps bound and the
mean 8.1 ps, and the 5/3 run took 2.8 minutes, against 4.2 minutes with 20 ps corners on the
schematic slice in the CI run of commit 8773a02. The flips were the same, and the frozen level
sat at 43.79% of the window against 43.77%.
