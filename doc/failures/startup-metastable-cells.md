# Power-up ramp leaves every cell metastable at the hot corners

The startup bench gave 113 mV at ff_hot and 89 mV at fs_hot. The power-up level at ff_hot (0.551 V) lay close to the code-000 level, which suggested that the trim switches had started in another state. They had not. In the power-up run ref, s1, s0 and every trim gate matched the header's own operating point at code 100 to within 1 mV, and g2 sat at VSS as code 100 requires. All 256 cells ended instead with q and qb both at 0.335 V, and the array drew 3.5 uA from VVDD in place of 131 nA. The 200/1 follower needs about 113 mV more gate-source voltage for that current, which accounts for the whole split.

The ramp deck had no mismatch, and every cell started discharged and exactly symmetric, so nothing could make it decide. A Gaussian start of 2 mV on every storage node (about the kT/C of 1 fF, fixed seed, by .ic) still left all 256 cells undecided at ff_hot and fs_hot, because the step after the ramp damps so small a difference.

The same bench stopped at tt on a too-small time step at xhdr.r1 during the supply ramp, because its largest step was as long as the ramp itself. A breakpoint every 100 ns through the ramp and for as long again after it, with trapezoidal steps, made the ramp converge at every corner.

The bench now switches on the kit's mismatch in both halves. With mismatch and the 100 ns grid, 17 cells at ff_hot were still undecided, because VVDD is still below 0.25 V when that grid ends at 20 us and climbs for another 0.4 ms, in steps of up to 10 us. A 20 ns grid to 20 us left none at ff_hot (0.6762 V), and a breakpoint every 500 ns up to 0.5 ms gave 0.6764 V. The breakpoints have since given way to a step bound of 10 ns and 250 ns over the same spans, about the longest steps that they allowed. The entry half needed a change to its operating point with mismatch, described in its own note, and now stores the words that the power-up left.
