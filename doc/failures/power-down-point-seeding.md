# Power-down point without the low-node hold

The power-down benches took their operating point with every cell's high node set by .nodeset and its low node held at 0 V by .ic. ngspice forces such a node by clearing its matrix row against each of the 16,698 equations of header and array, in every iteration where the force applies, and an .ic holds through every iteration of the operating point. This cost about 1 s an iteration, so the point took 45 s of CPU at tt while its transient check took 3.5 s.

With the .nodeset on the high node alone, the point at tt took about 20 s and gave the same level at every code. At ss_cold, code 011, Newton did not converge from it, ngspice stepped gmin, and all 256 cells ended at their metastable point with VVDD at 0.848 V against 0.995 V. The retention bench stopped on its undecided count.

The benches now repeat a point with the low nodes held by .ic whenever ngspice reports gmin or source stepping or any cell ends undecided, so that point costs what it did before and the others cost less than half.

Three other ways were tried at tt and not kept. The cells set by the OFF flag of one pull-down each, in place of their nodesets, fell into gmin stepping and left every cell metastable. The eight codes as `alter` steps in one ngspice process, every point seeded from code 100, fell into gmin stepping at code 010 and gave 0.704 V against 0.870 V. A DC sweep of the code from one seeded point took about 60 Newton iterations a code, each as costly as a seeded one, so it was slower than a process a code.

The start-up bench's entry run failed at fs_hot without the hold: with mismatch on, one cell settled into the other state, fully decided, so no undecided count sent the point to the held repeat, and the bench stopped because the entry run had lost a word that the power-up left. The entry run now holds the low nodes from the start, as before, and took 290 s of CPU at fs_hot with a split of 0.00005 mV (scratch run of commit 4ca7207). The retention and hold benches store the fixed pattern without mismatch and keep the unheld first try.
