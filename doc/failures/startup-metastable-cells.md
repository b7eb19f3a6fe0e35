# Power-up ramp leaves every cell metastable at the hot corners

The startup bench gave 113 mV at ff_hot and 89 mV at fs_hot. The power-up level at ff_hot (0.551 V) lay close to the code-000 level, which suggested that the trim switches had started in another state. They had not. In the power-up run ref, s1, s0 and every trim gate matched the header's own operating point at code 100 to within 1 mV, and g2 sat at VSS as code 100 requires. All 256 cells ended instead with q and qb both at 0.335 V, and the array drew 3.5 uA from VVDD in place of 131 nA. The 200/1 follower needs about 113 mV more gate-source voltage for that current, which accounts for the whole split.

The ramp deck has no mismatch, and every cell starts discharged and exactly symmetric. Gear with a 10 us largest step damps the cell's unstable mode rather than letting it grow, so the cells never decide. The same run to 0.3 ms with a 100 ns largest step left every cell decided, and VVDD reached 0.6625 V at 131 nA.

The same bench stopped at tt on a too-small time step at xhdr.r1 during the supply ramp, because its largest step was as long as the ramp itself. The bench now puts a breakpoint every 100 ns through the ramp and for as long again after it, and uses trapezoidal steps. With that the ramp converges at every corner and tt settles within 0.004 mV of the entry level. Trapezoidal steps of 10 us after the ramp still leave the cells undecided at fs_hot and ff_hot, so the bench prints how many cells are undecided (undecided_cells). This is open. A 100 ns step until the cells decide costs about 4 CPU minutes for each 0.3 ms of the array deck.
