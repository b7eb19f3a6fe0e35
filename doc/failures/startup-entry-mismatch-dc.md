# Operating point with mismatch fell into gmin stepping

With the kit's mismatch switched on in the entry half of the startup bench (header and array at PD high, the header's own operating point and the stored pattern as .nodeset, each low node held by .ic), the operating point at ff_hot did not converge within ngspice's default of 100 Newton iterations. ngspice then started dynamic gmin stepping, which had not finished after 7 minutes and was stopped.

The nodesets come from a header without mismatch, so Newton starts further from the solution and needs more iterations, but it does converge. With `.option itl1=1000` in the entry deck the same point converged by Newton alone at ff_hot in about one CPU minute, with VVDD 0.6707 V and no undecided cell after the 100 us check. The option is set only where mismatch is on, so the other power-down benches are unchanged.
