# Sense latch resolved the wrong way under a long time step

A March C- (van de Goor) sequence run on the whole macro at sf_cold read row 12 (0xFFFF)
right after row 11 (0x0000) and returned 0x0000. The cell had kept its data and the bitlines
had split the right way (BL 1.59 V, BLB 0 V, latch inputs 1.59 and 0.90 V), yet the latch
resolved the other way. The whole-macro benches ran with a largest step of 0.5 ns, a fortieth
of the period, while the latch decides in about 0.1 ns. A step several times the latch's time
constant lets the integration of a regenerative node change sign. With a 20 ps largest step
the same read was correct.

The macro benches now bound the step over each read's decision window (0.3 ns before to
0.5 ns after SAE rises, at the corner's SAE delay) to 20 ps, and over each test pulse up to 5 ns
after the corner's pulse end to 40 ps, since raised to 80 ps (doc/ci_time.md). The screen bench bounds its test pulses at 20 ps, since raised to 40 ps. A
flipping cell regenerates several times slower than the sense latch, and a 20 ps bound over both
pulses of the function bench would add about 12 CPU minutes a corner at tt, by the cost of a
bounded point measured on the access bench (about 0.15 s).
Each run checks that every SAE rise and every pulse end fell inside its window and fails
otherwise. The access bench counts a read whose SAE rose outside its window as a wrong read,
so an SAE chain that fires early (the planted fault that taps WLEN) fails access_time with a
failing value. In the first CI run with the bound the bench stopped on that case instead, and
a stopped run is no catch. `make stepcheck` reruns the macro benches at sf_cold and ss_cold with every bound
halved, which is what shows that the bounds are short enough.

## How the step is bounded

The bound was first a PWL source with a corner every bound inside each window. After a
breakpoint ngspice restarts at a tenth of the gap to the next one and at most doubles each
step, so 20 ps corners gave steps of 4.5 ps on average and cost four times the points they
needed. Corners spaced 1.8 times the bound halved that (longest step 19.1 ps and mean 8.1 ps
inside the screen bench's pulses at tt).

The windows now hold no corners. Two 1 pF capacitors, driven by 0.9 V plus 0.1 V of a sine and
of its cosine, are switched on inside each window by a gate source, and ngspice's
truncation-error control then keeps the step below about 0.36 of the sine's period wherever
the gate is on (measured on a small deck, 1 to 36 GHz). The period is set to 2.5 bounds, so
steps come to about 0.9 of the bound, nearly evenly. Each macro and screen run reads its own
time points back and fails if a step that touches a window is longer than the bound. On the
first 0.9 us of the function bench at tt (wake-up, checkerboard writes and 16 reads, scratch
decks from the CI run of commit c468a83), the read windows took 1100 points in place of 2013,
with the longest step at 0.78 of the bound against 0.96, and Q held the same word at the end of
each of the 44 cycles. That gate turned on 0.2 ns before each window, and its lead is now 20 ps.
In the clean-clone CI run of commit fc455b9 (extracted slice) the longest step inside the
function bench's windows came to 0.88, 0.88 and 0.90 of its bound at tt, ss_cold and fs_hot.
