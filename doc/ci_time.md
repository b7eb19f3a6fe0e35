# CI time

Run time of each bench in the clean-clone run of `.ci/run` on 2026-12-23 (commit fc455b9), taken
from the first and last file times of every run folder under build/signoff/retsnap. Each run is
one single-threaded ngspice job with its Python, and `make signoff` ran up to six jobs at once,
since a whole-macro transient holds about 3.5 GB. The times are wall times of jobs sharing the
machine, so a bench's figure moves by 10 to 20% between runs with no change to it.

| Bench | Runs | Minutes, all runs | Longest run (min) | Previous run (commit c468a83) |
|---|---|---|---|---|
| function | 5 corners | 170 | 34.6 | 174 |
| wakeup | 5 corners | 40 | 9.9 | 37 |
| retention | 5 corners | 48 | 13.7 | 48 |
| startup | 5 corners | 29 | 7.2 | 53 |
| screen | 5 corners | 15 | 3.5 | 22 |
| access | 5 corners | 14 | 3.0 | 12 |
| snm | 64 samples at 5 corners | 12 | 0.1 | 9 |
| detect75 | 5 corners | 10 | 2.7 | 13 |
| sa_offset | 64 samples at 5 corners | 8 | 0.03 | 5 |
| hold | 5 corners | 8 | 2.6 | 6 |
| replica | 20 samples at tt | 5 | 0.3 | 5 |
| power | tt | 4 | 4.1 | 4 |
| faults | SAE fault and bitcell fault, each a rerun of the benches it fails | 10 | 5.3 | about 21 (estimated) |

The macro sign-off took 3934 s for its spec group and 4267 s for both configurations, about
380 CPU minutes in all. That is still over the 30-minute aim and the 150-minute CPU aim, and on
a machine with two cores it would pass the 120 minutes that a CI run may take. It stands in
signoff/pending as ci_time.

## Attempts

- Step-bound corners spaced 1.8 times the bound, and the wake-up bench on eight cycles (commit c468a83): screen bench 45 to 22 minutes, total about 410.
- Step bound by a sine-driven capacitor pair (doc/failures/latch-time-step.md), and the power-up of the start-up bench bounded the same way and solved with KLU (commit fc455b9). The function bench's time points fell by 22 to 30% at every corner (tt 22414 to 17374, fs_hot 28299 to 19768) and the start-up's power-up by 44% (8945 to 5026), yet the function bench's minutes hardly moved. The longer, even steps take more Newton iterations each than the short steps after a breakpoint, and the jobs shared the machine, so the two effects were not separated.

## Power-down benches

The retention, hold and start-up benches each take an operating point of header and array in power-down (16,698 equations). Every cell's high node was set by .nodeset and its low node held at 0 V by .ic. ngspice forces such a node by clearing its matrix row against every equation, in each Newton iteration where the force applies, and an .ic applies in every iteration of a transient's operating point. That came to about 1 s an iteration and 45 s of the 61 s that a code level of the retention bench took at tt. The points are now seeded on the high node alone, and a point is repeated with the .ic hold where ngspice reports gmin or source stepping or any cell ends undecided (doc/failures/power-down-point-seeding.md). Only VVDD, the supplies and the cells are saved, since the control lines that read the 512 cell nodes took 23 s with every node saved and under 1 s without.

CPU seconds (user and system) of one bench at one corner, from `/usr/bin/time` on `signoff sim`, on a machine shared with other runs. The figure in brackets is the same code on commit 43459ff, run while the machine carried nine or more jobs on its eight cores, and shows how far CPU time moves with load. The ss_cold figure of 700 s includes the repeated code-011 point.

| Bench | Corner | Before | After | Figures before | Figures after |
|---|---|---|---|---|---|
| retention | tt | 583 | 326 (436) | code 000 0.82169 V, step 22.153 mV, range 175.22 mV, 29.193 nA | code 000 0.82169 V, step 22.158 mV, range 175.22 mV, 29.193 nA |
| retention | ss_cold | 839 | 700 (1116) | code 000 0.92553 V, step 19.68 mV, range 158.32 mV, 22.177 nA | code 000 0.92552 V, step 19.67 mV, range 158.34 mV, 22.176 nA |
| hold | tt | 70 | 42 (76) | 396.70 mV | 396.70 mV |
| hold | ss_cold | 70 | 33 (62) | 445.07 mV | 445.08 mV |
| startup | tt | 344 | 247 (348) | split 0.0127 mV, 0 undecided | split 0.0090 mV, 0 undecided |
| startup | ss_cold | 365 | 249 (305) | split 0.0066 mV, 0 undecided | split 0.0104 mV, 0 undecided |

At ff_hot on commit 43459ff the retention bench took 648 s, with codes 000 and 001 repeated with the hold after every cell ended metastable, and the hold bench took 46 s (240.96 mV). At ss_cold the code-011 point fell into gmin stepping from the lighter seed (122 s) and was repeated with the hold, so the retention bench saved less there than at tt. The slope over the last half of the check is now 0.07 mV/ms at tt and 0.11 at ss_cold against 0.009 and 0.008 before, because Newton stops further from the settled level without the hold, and the limit is 1 mV/ms.

Tried and not kept:

- The eight codes as `alter` steps in one ngspice process, seeded from code 100: code 010 fell into gmin stepping at tt and gave 0.704 V against 0.870 V.
- A DC sweep of the code through B-source trim bits from one seeded point: about 60 Newton iterations a code at the cost of seeded ones, 50 s for two points at tt.
- The cells set by the OFF flag of one pull-down each: gmin stepping, every cell metastable.
- A larger iteration limit (itl1=400) with gmin and source stepping off at ss_cold code 011: Newton still failed, and ngspice's transient operating point gave 0.939 V with every cell decided against 0.995 V. The bench counts that note as a fallback too.
- `option bypass=1` on the start-up power-up: 8% less CPU in the power-up at tt (204 to 188 s), but VVDD at the end moved from 0.90063 to 0.90151 V and the split from 0.009 to 0.900 mV.

## Where the time goes

A whole-macro time point costs about 85 ms of one core at tt: about 5.4 Newton iterations, each
a load of some 3000 BSIM4 devices and a KLU solve of 25,400 equations (ngspice's own accounting
on a 0.5 us piece of the function bench, scratch run). The function bench takes about 17,000
points a corner for its 103 cycles, so it cannot come under 150 minutes for five corners by step
control alone. What is left to try is fewer cycles in the whole macro (the screens and the
march on one half-array row set), the retention code levels from one deck, and the function
bench's screens moved to the column bench with the march alone on the macro, which would need
the locked function rows to be judged on both.
