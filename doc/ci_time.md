# CI time

Run time of each bench in the clean-clone runs of `.ci/run`, taken from the first and last file
times of every run folder under build/signoff/retsnap. Each run is one single-threaded ngspice
job with its Python, and `make signoff` ran up to six jobs at once on 8 cores, since a
whole-macro transient holds about 3.5 GB. The times are wall times of jobs sharing the machine,
so a bench's figure moves by 10 to 20% between runs with no change to it. The run of commit
fc455b9 simulated the kit cells from the kit's plain SPICE, and the run of commit 4ca7207 from
their extracted layout (doc/kit_cells.md), which costs every macro bench more.

| Bench | Runs | fc455b9, plain cells (min) | 4ca7207, extracted cells (min) | Longest run in 4ca7207 (min) |
|---|---|---|---|---|
| function | 5 corners | 170 | 166 | 34.0 |
| retention | 5 corners | 48 | 44 | 13.7 |
| wakeup | 5 corners | 40 | 33 | 8.4 |
| startup | 5 corners | 29 | 28 | 6.2 |
| screen | 5 corners | 15 | 14 | 3.0 |
| access | 5 corners | 14 | 12 | 2.7 |
| snm | 64 samples at 5 corners | 12 | 10 | 0.1 |
| detect75 | 5 corners | 10 | 7 | 1.5 |
| sa_offset | 64 samples at 5 corners | 8 | 8 | 0.03 |
| hold | 5 corners | 8 | 4 | 1.0 |
| replica | 20 samples at tt | 5 | 6 | 0.3 |
| power | tt | 4 | 4 | 4.4 |
| faults | SAE fault and bitcell fault, each a rerun of the benches it fails | 10 | 28 | |
| rs_slice.toml | DRC, LVS, slice_access, contact fault | | under 1 | |

The run of 4ca7207 took 3626 s for the macro's spec group, 337 s for its faults and 3978 s for
both configurations, about 365 CPU minutes in all (335 in the spec group, 28 in the faults
folders, counted the same way). The faults folders took 28 minutes against about 10 in the
run of fc455b9, and the cause was not looked into. The sign-off is still well over the 30-minute
aim and the 150-minute CPU aim, so on a machine with two cores it would pass the 120 minutes
that a CI run may take. It stands in signoff/pending as ci_time. The run on two cores
(`taskset -c 0,1 .ci/run`) was therefore not made.

The function bench did not get faster. One bench at one corner, it costs about 2050 to 2350 CPU
seconds on the extracted cells, 16,000 to 17,000 time points at some 5.7 Newton iterations each,
and every change of the step control that was tried either moved a decision or saved nothing
(below). On an access deck at tt, a longer largest step (937 points against 1111) and a looser
truncation tolerance (`trtol=14`, 751 points) each left the Newton iterations at about 5,300
against 5,900, since the iterations follow the switching events more than the step count, and
`method=gear` took 7,600 (scratch decks, ngspice's own `rusage`). The macro's cost per iteration
is the load of its several thousand MOS devices (matrix load 104 of a 136 s transient).

## Clean-clone run of commit 64fa44e

`.ci/run` on a clean clone of commit 64fa44e (2026-12-24, 8 cores at 2.0 GHz, `make signoff`
with six jobs at once, nothing else on the machine) took 105 minutes of wall time: 5695 s for
the macro's spec group, 584 s for its faults and under a minute for rs_slice.toml. It did not
pass. Every row gave the verdict of the run of 4ca7207 except retention_trim_step and
retention_trim_range, whose fs_hot run was stopped by the bench's 20-minute hang guard. That
run had printed the figures of the default code as before (0.689467 V, 443.862 nA, 0.00107
mV/ms) and had set codes 000 to 101, with codes 000 and 011 repeated with the low-node hold
(4.7 and 4.0 minutes), when the guard stopped it in the held repeat of code 110; code 111 was
not reached, so the trim step and range were not printed. From the times of its other codes
it would have needed about 23 minutes. The hang guards
of the retention bench (now 40 minutes) and of the function bench (now 90, since its slowest
corner took 56 of its 60) were raised in commit f1a694b; what the benches simulate and judge is
unchanged. The whole CI of f1a694b was started and had not ended when this was written.

An earlier start of the same run was killed for memory: four screen and detect75 runs of the
step check were started beside its six whole-macro runs, on a machine with no swap, and the
kernel stopped four of the function bench's five ngspice runs (exit -9). That run was thrown
away and the machine was left to CI alone for the run above.

Minutes of each bench in the run of 64fa44e, counted as above, against the run of 4ca7207.
The runs were made on different machines, and this one is slower: the function bench took 275
minutes here against 166 with 9 to 11% fewer time points (80 ps pulse bound, table below),
so a time point costs about 1.8 times as much here, and the two columns do not compare
bench for bench. The function bench's figures were the same as in the table below to the
printed digit at every corner.

| Bench | Runs | 4ca7207 (min) | 64fa44e, slower machine (min) | Longest run in 64fa44e (min) |
|---|---|---|---|---|
| function | 5 corners | 166 | 275 | 56.0 |
| retention | 5 corners | 44 | 63 (fs_hot stopped at its guard) | 17.9 |
| wakeup | 5 corners | 33 | 48 | 12.1 |
| startup | 5 corners | 28 | 46 | 10.9 |
| access | 5 corners | 12 | 23 | 4.9 |
| screen | 5 corners | 14 | 20 | 4.3 |
| snm | 64 samples at 5 corners | 10 | 10 | 0.05 |
| sa_offset | 64 samples at 5 corners | 8 | 10 | 0.03 |
| detect75 | 5 corners | 7 | 9 | 2.3 |
| power | tt | 4 | 7 | 7.2 |
| replica | 20 samples at tt | 6 | 7 | 0.5 |
| hold | 5 corners | 4 | 6 | 1.3 |
| faults | both faults | 28 | 14 (folder times) | |
| all | | 365 | 538 | |

The benches made cheaper since 4ca7207 (screen, detect75, snm, sa_offset, replica, retention)
took 1.0 to 1.4 times their minutes of 4ca7207 here, and the others 1.5 to 1.9 times.
Scaled by the function bench's cost per point, the run of 64fa44e would come to about 300 CPU
minutes on the machine of 4ca7207. Either way the sign-off is about twice its 150-minute aim
and over the 30-minute wall-time aim, and on two cores it would run for over four hours here,
so the two-core run (`taskset -c 0,1 .ci/run`) was not made. The section "Where the time goes"
below shows why the function bench alone needs about 125 CPU minutes over five corners.

## Clean-clone run of commit 9911875

`.ci/run` on a clean clone of commit 9911875 (2026-12-24, 8 cores, `make signoff` with six
jobs at once, nothing else on the machine) passed: 114 tests, SIGNOFF OPEN for retsnap.toml
with exactly the rows of signoff/pending failing, and SIGNOFF PASS for rs_slice.toml. The
sign-off took 4075 s of wall time, 3729 s of it in the macro's spec group. By the run folders'
times it used about 359 CPU minutes: function 195, wakeup 41, retention 36, startup 25,
access 15, screen 10, hold 6, detect75 5, snm 5, power 4, write_pulse 4, sa_offset 4,
replica 2, and 7 in the two faults. The longest run was the function bench at sf_cold, 41
minutes.

This commit brought the read and write pulses (doc/read_pulse.md). A read's step-bounded
window now runs from 0.2 ns before WLEN to 0.5 ns after SAE, 1.3 to 2.2 ns against 0.8 ns
before, and the write_pulse bench is new (five samples at sf_cold). The function bench took
195 minutes here against 275 in the run of 64fa44e, but the runs were made on machines of
unknown relative speed, so this does not show that the bench became cheaper. The sign-off is
still over the 150-minute CPU aim, and a machine with two cores would take about 180 minutes
at this rate, so the two-core run was not made.

## Clean-clone run of commit dbb79a0

`.ci/run` on a clean clone of commit dbb79a0 (2026-12-25, 8 cores at 2.0 GHz, six jobs at once,
nothing else on the machine) took about 127 minutes from start to its last line, over the 120
minutes that a CI run may take: 6987 s in the macro's spec group, 587 s in its faults and under
a minute for rs_slice.toml. It did not pass, since supply_current read 50.0039 uA at tt against
50 (README). By the run folders' times it used about 595 CPU minutes: function 294, retention 80,
wakeup 60, startup 55, access 24, screen 17, detect75 10, snm 9, hold 8, sa_offset 8, power 6,
write_pulse 6, replica 6, and 12 in the two faults. The longest run was the function bench,
62 minutes. Every bench took 1.4 to 2.8 times its minutes of the run of 9911875, the access bench
(unchanged since) 24 against 15, so most of the rise is the machine. The retention bench at
fs_hot repeated five of its eight codes with the low-node hold (28 minutes), where the run of
64fa44e needed the hold at codes 000, 011 and 110. Code 101's deck from this run, with the rs_wdref
of commit 6320286 put back, fell into gmin stepping and left every cell undecided in the same way,
so the extra repeat is not due to the new rs_wdref.

## Clean-clone run of commit e816ffd

`.ci/run` on a clean clone of commit e816ffd (2026-12-25, 8 cores at 2.0 GHz, six jobs at once,
nothing else on the machine) was started at 14:44 and stopped when its session ended, so it gave no verdict. 98 minutes into
the sign-off every function, detect75, access, snm, hold and start-up run and four of the five
wake-up runs had ended, every row met where the run of dbb79a0 had met it, and the wake-up run at
sf_cold, the power bench's address deck, the retention bench at ss_cold, sf_cold and fs_hot, the
screen, write-pulse, sense amplifier offset and replica benches and both faults had not ended or
not started. By the run folders' times it had used about 566 CPU minutes by then: function 309,
wake-up 83, start-up 66, retention 51, access 22, power 9, snm 9, detect75 9 and hold 8. The five function runs
took 59 to 65 minutes each, against 57 to 62 in the run of dbb79a0. The retention bench at
ff_hot, seeded from the array's draw, took 29 minutes, with one code repeated under the low-node
hold. Since the specification's rows run first and the power bench's two decks come last among
them, the power bench started 80 minutes in. The project's retention and screen rows follow it,
so the sign-off would have run past the 120 minutes that a CI run may take.

## Power-down points seeded from the array's draw

In the CI run of commit dbb79a0 the retention bench took 33.5 minutes at fs_hot and 22.6 at
ss_cold, and started 82 minutes into the sign-off, since its rows at those corners are the
project's own and follow the specification's. At fs_hot five of the seven code points and at
ss_cold one either fell back to gmin stepping or left all 256 cells metastable, and each was
taken again with the low nodes held (2 to 10 minutes a repeat). Each point's VVDD was seeded
from the header alone on 1 Gohm, which at fs_hot lies 0.2 V above the settled level (0.865 V
against 0.659 V at code 011). A scratch copy of that code's deck with VVDD, the bitlines and the
high nodes seeded at 0.6587 V found 0.658717 V with every cell decided and no fallback, in 90 s
of wall time against 1.0 minute for the failed point and 7.4 for its held repeat.

The header's own point now stands a resistor for the array, VVDD over the array's draw from
VDDM at the default code (1.5 Mohm at fs_hot), so the seed follows the array's load at each
code. Runs of `signoff sim -j 1 signoff/retsnap.toml retention --corner C` on the circuit of
commit bd9337b, sharing the machine with four to six other ngspice runs:

| Corner | CI run of dbb79a0 (min) | Held repeats | Seeded from the array's draw (min) | Held repeats | Figures |
|---|---|---|---|---|---|
| fs_hot | 33.5 | 5 | 13.2 | 0 | codes within 11 uV, step 26.289 against 26.29 mV, range 204.764 against 204.774 mV |
| ss_cold | 22.6 | 1 | 18.9 | 0 | codes within 7 uV, step 19.67 mV, range 158.32 against 158.332 mV |
| ff_hot | 13.5 | 1 (code 001) | 23.2 | 1 (code 011) | codes within 1 uV, step 25.257 mV, range 198.37 against 198.372 mV |

At ff_hot the seed at code 011 lay 0.6 mV from the settled level and Newton still fell into
gmin stepping, after 3.8 minutes, and the held repeat took 10 minutes on the loaded machine, so
the bench is not cheaper there. A scratch copy of that point with every low node seeded at 0 V as well (a nodeset, not the .ic hold) still left every cell metastable, after 330 s; what else fails it was not looked into.

## Attempts

- Step-bound corners spaced 1.8 times the bound, and the wake-up bench on eight cycles (commit c468a83): screen bench 45 to 22 minutes, total about 410.
- Step bound by a sine-driven capacitor pair (doc/failures/latch-time-step.md), and the power-up of the start-up bench bounded the same way and solved with KLU (commit fc455b9). The function bench's time points fell by 22 to 30% at every corner (tt 22414 to 17374, fs_hot 28299 to 19768) and the start-up's power-up by 44% (8945 to 5026), yet the function bench's minutes hardly moved. The longer, even steps take more Newton iterations each than the short steps after a breakpoint, and the jobs shared the machine, so the two effects were not separated.
- Function and access benches on the extracted kit cells (commit 90ef617 and later, one bench at one corner, CPU seconds of `signoff sim`, up to three whole-macro runs sharing the machine with other jobs). The function bench took 2076 s at tt (16798 time points) and 2046 s at ss_cold (15972), with every figure passing, and the access bench 178 s at tt (1110 points). None of the changes below was kept:
  - A largest free step of 2 ns (a tenth of the period) in place of 0.5 ns cut the access bench's points to 935 but its CPU time only to 173 s. On the function bench at ss_cold, together with the pulse gap below, the SAE of one readback read rose 6.74 ns after its edge against 6.95 ns with the 0.5 ns step, outside its bounded window, and the run stopped.
  - ngspice bypass slowed the test-level ramp and at fs_hot kept the screens from freezing inside the clock-high time (doc/failures/bypass-test-ramp.md). On the access bench at tt it took 167 s.
  - The test pulse bounded over its first 10 ns and again from 5 ns ahead of the bridged cell's flip, with free steps between. With the 2 ns free step the function bench took 1960 s at tt (14103 points, 1015 in each test cycle against 1871) with every figure as before, yet the bridged cell flipped 46.37 ns into the pulse against 43.99 ns and the pulse ended at 54.77 ns against 52.40 ns, so the free steps moved the ramp. With the 0.5 ns free step the gap alone took 2168 s at ss_cold against 2046 s, every figure as before, and again moved the flip (53.55 ns against 51.29 ns) and the pulse end (59.80 ns against 57.57 ns).
- Wake-up, screen and detect75 benches on the extracted kit cells (commits fa403fa, 7ae888c, 94a2092), CPU seconds of `signoff sim` one bench and corner at a time, on a machine shared with other runs:

  | Bench | Corner | Before | After | Figures |
  |---|---|---|---|---|
  | wakeup | tt / ss_cold / ff_hot / sf_cold / fs_hot | 726 at tt, not run at the others | 324 / 831 / 405 / 657 / 471 | the same to the last digit at tt |
  | screen | tt / ss_cold / ff_hot / sf_cold / fs_hot | 266 / 307 / 259 / 183 / 395 | 162 / 157 / 164 / 156 / 190 | counts and verdicts the same, level position within 0.02 points |
  | detect75 | tt / ss_cold / ff_hot / sf_cold / fs_hot | 135 / 130 / 129 / 99 / 189 | 91 / 85 / 87 / 83 / 113 | the same |

  The wake-up bench loads the macro once for both releases and alters PD's source between the two transients, which gave the same waveforms to the last digit at tt (536 s by hand against 726). It runs five cycles first, since every wake-up seen ends in the fifth, and eight only where a release found none (574 s). Its power-down operating point fails the first Newton run and is then found by gmin stepping, which starts afresh, so `option noopiter` skips that run. The point and the run after it were the same to the last digit, and the point took 80 s in place of 135 s (324 s). The screen bench bounds its test pulses at the macro's 40 ps and the ramp before the window at 100 ps (doc/screen.md). The wake-up bench still comes to about 45 minutes for five corners, most of it in the two operating points of the cold corners, where gmin stepping takes several minutes each.
- Tried and not kept: `option itl1=1000` for the wake-up's operating point (250 s of CPU without converging, stopped); `option bypass=1` on the screen deck (the freeze came 2.4 ns late at tt on the same time points, most likely because the WDG ramp moves about 0.05 mV a step, under the tolerance below which bypass keeps a device's last evaluation); a free step over the screen's ramp (freeze 2.9 ns late at tt); the default sparse solver on the screen deck (131 s against 89 s with KLU); `option noopiter` in the power bench (261 s against 269 s, within the spread of the machine, figures the same).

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

A whole-macro Newton iteration costs about 18.6 ms of one core at tt, 78% of it the load of the
devices: the macro holds 4537 MOS devices and the bench's pin and load buffers 288 more, and
the kit's BSIM4 cards set rbodymod = 1, so every device carries three internal body nodes
(25,400 equations). A time point takes about 4.9 iterations. These figures are ngspice's own
accounting (`rusage all`) on a copy of the access bench's deck at tt, run with signoff's
.spiceinit: 1234 points, 124 of them rejected, 6001 iterations and 111 s of transient, 87 s of
it in device load. Without that .spiceinit ngspice expands the netlist in 540 s in place of
18 s, and loads devices on several threads, so hand-run decks must use it.

The function bench's points at tt, after the 80 ps pulse bound below, fall as follows. A cycle
costs its clock edges and its input change, after each of which ngspice restarts its step at
a tenth of the gap to the next breakpoint, and the 0.5 ns largest step in between, about 65
points when idle.

| Cycles at tt | Count | Points each | Points |
|---|---|---|---|
| read (44 points in the latch's 20 ps window) | 48 | 160 | 7672 |
| write | 48 | 88 | 4237 |
| test | 2 | 1012 | 2024 |
| idle (wake) | 5 | 65 | 326 |

SAE rose 4.17 to 4.50 ns after the edge over the 48 reads at tt, so the read window (4.06 to
4.86 ns) could lose at most about 8 points a read. With the window and the pulse bound taken
away altogether (2112 and about 1800 points) the function bench would still need about 11,300
points at tt, about 1500 CPU seconds at 0.134 s a point, or about 125 CPU minutes over five
corners, against a budget of 150 for the whole sign-off. The 150-minute budget therefore needs a function bench with fewer whole-macro cycles,
which would judge less than the locked rows ask (the march of the checkerboard and its inverse
over all 16 rows, and both screens with readback), or a cheaper macro time point, which the
kit's models do not give. It stands in signoff/pending as ci_time with its best figure.

What is left to try:

- ngspice's `snsave` and `snload` for the wake-up bench's second release, which might spare its
  operating point.
- A replica column with fewer devices, which is a design change and is held to the screen's own
  rows.

## Function and access benches

Kept (commit b3ebd6f): the test pulses of the whole macro are bounded at 80 ps in place of
40 ps. The reads keep their 20 ps bound, since the sense latch decides in about 0.1 ns, and
the screen and detect75 benches keep their own 40 ps. The function bench was run at every
corner with the 80 ps bound (`signoff sim --out build/f1_C signoff/retsnap.toml function
--corner C` on a branch with the change alone, up to twelve ngspice runs sharing the machine),
and every count and pass or fail came out as in the CI run of commit 4ca7207, which used
40 ps and so serves as the halved-bound run of this bound.

| Corner | Points, 40 ps | Points, 80 ps | CPU s, 40 ps | CPU s, 80 ps | Pulse end (ns), 40 / 80 ps | Flip (ns), 40 / 80 ps | VVDD sag (mV), 40 / 80 ps |
|---|---|---|---|---|---|---|---|
| tt | 16798 | 15213 | 2076 | 2043 | 52.40 / 52.345 | 44.0 / 43.945 | 26.3 / 26.266 |
| ss_cold | 15972 | 14241 | 2046 | 2086 | 57.56 / 57.606 | 51.3 / 51.368 | 16.8 / 16.762 |
| ff_hot | | 15788 | | 2087 | 54.53 / 54.543 | 51.1 / 51.043 | 40.9 / 40.852 |
| sf_cold | | 13771 | | 2124 | 35.46 / 35.477 | 30.0 / 30.023 | 14.4 / 14.43 |
| fs_hot | | 15790 | | 2025 | 108.71 / 108.72 | 92.3 / 92.291 | 26.8 / 26.752 |

The 40 ps points and seconds at tt and ss_cold are the single runs recorded above; the CI run
kept no point counts. The points fell by 9 to 11%, but the seconds did not, because the runs
with 80 ps shared the machine with up to eleven other ngspice runs and some swap, so the points
are the measure here.

Tried and not kept:

- A largest free step of 1 ns (a twentieth of the period) in place of 0.5 ns, with the 80 ps
  pulse bound. The function bench took 14286 points at tt and 13742 at ss_cold with every
  figure as before, but the access bench at ss_cold stopped with SAE 6.77 ns after its edge
  against 7.08 ns, outside its window. The delay chain's timing at the slow corner follows the
  largest step, as with the 2 ns step above.
- On copies of the access deck at tt with `rusage`: `vntol=1e-5` (5914 iterations against 6001,
  edges within 4 ps) and `vntol=1e-5` with `abstol=1e-10` (5858). The pin sources as B sources
  with a PWL of time, which set no breakpoints, gave 605 points and 3727 iterations, but SAE
  and the word lines moved by up to 1.1 ns, because a step that straddles an input edge moves
  the edge. With the clock kept a voltage source they gave 1003 points for the same CPU, and
  edges still moved by up to 0.3 ns. Inputs changed at the clock's fall in place of a quarter
  period before its rise gave 1151 points and 5640 iterations, but the falls of WL, SAE and SAO
  moved by about 0.2 ns, so the stimulus would change what the bench measures.

## Screen, detect75 and the sampled benches

The screen, detect75, replica, snm and sa_offset benches were made cheaper without a change to
what they simulate or judge, with the same circuits, corners, samples, seeds and checks. Every
bench was run at each corner where CI runs it, on commit 5875dfa (before) and on the commits
below (after), and every printed figure was compared, sample by sample for the sampled benches.
The before figures agree with the results table of the README.

Changes kept:

- Screen and detect75 benches (commits 8b7ec9e, 18b0b69). The 40 ps bound of a long test pulse
  ends 2 ns after this bench's own pulse end (48.3, 52.9, 49.2, 34.0 and 98.1 ns after the edge
  at tt, ss_cold, ff_hot, sf_cold and fs_hot) instead of 5 ns after the function bench's, which
  is 1.5 to 11 ns later. Every run still checks that TMR fell inside the bound, and now also
  that no saved cell crossed half supply in a test cycle outside its 40 ps spans. The 3/5 run
  and the detect75 run end 1 ns after the cells' states are read, 24 ns before the end of their
  stimulus. The operating point's first Newton run is skipped (`option noopiter`), since it
  failed at every corner and gmin stepping followed. The largest free step outside the bounded
  spans is 2 ns in place of 0.5 ns.
- Replica bench (commit 4b956c4). The transient stops at the first point after FROZEN rises,
  about halfway down the ramp, since nothing later is read. A run that ends before the ramp's
  end with FROZEN low fails.
- snm bench (commit 287a425). One ngspice run per sample: the four drawn cells are swept
  together (two DC sweeps in place of eight), then `alterparam mc_mm_switch=0` and `reset` clear
  the mismatch, and the four cells are swept again for the nominal figure. The nominal curves
  are identical to those of the separate nominal deck. The one-cell butterflies of the
  function, screen and hold benches run the same commands as before, and the screen's bridge
  search at tt gave the same sweeps to the last digit.
- sa_offset bench (commits d5037ef, fa7442d). A trial stops once st, sc, SAO and SAOB sit below
  0.3 V and above 1.3 V on opposite sides, instead of running to 1.8 ns.

CPU seconds (user and system) of `/usr/bin/time signoff sim --out build/runs/RUN
signoff/retsnap.toml BENCH --corner C [--samples N]`, one bench and corner a run and up to three
runs at once, on a machine shared with two other workers. The screen and detect75 runs after
are those of commit 18b0b69, made while the machine carried more jobs (system time up to 16 s
against at most 10 s before). CPU time moves with that load, so the ngspice accounting further
below is the firmer measure.

| Bench | Corner | Before (s) | After (s) | Figures, before and after |
|---|---|---|---|---|
| screen | tt | 182 | 153 | position 43.803%, replica gap 1.6835 mV, overshoot 2.4606 mV, TOK 1 and 0, 5/3 flips 1 and 0, 3/5 flips 0 and 0 |
| screen | ss_cold | 186 | 167 | position 61.14%, gap 1.3687 mV, overshoot 0.011802 mV (0.011799 after), TOK 1 and 0, 5/3 1 and 0, 3/5 0 and 0 |
| screen | ff_hot | 176 | 153 | position 80.005%, gap 2.6984 mV, overshoot 0.0025754 mV (0.0025761 after), TOK 1 and 0, 5/3 1 and 0, 3/5 0 and 0 |
| screen | sf_cold | 175 | 140 | position 52.765%, gap 0.99517 mV, overshoot 0.025043 mV, TOK 1 and 0, 5/3 1 and 0, 3/5 0 and 0 |
| screen | fs_hot | 216 | 195 | position 50.135%, gap 3.9413 mV, overshoot 2.0728 mV, TOK 1 and 0, 5/3 1 and 0, 3/5 0 and 0, ramp margin 45.647 mV (45.648 after) |
| detect75 | tt / ss_cold / ff_hot / sf_cold / fs_hot | 93 / 91 / 86 / 86 / 105 | 71 / 69 / 65 / 83 / 96 | bridged cell flips 1 / 0 / 0 / 0 / 0, nominal flips 0 at every corner |
| snm, 64 samples | tt / ss_cold / ff_hot / sf_cold / fs_hot | 108 / 111 / 103 / 110 / 105 | 56 / 57 / 52 / 51 / 46 | worst 345.111 / 344.94 / 310.042 / 281.926 / 352.376 mV |
| sa_offset, 64 samples | tt / ss_cold / ff_hot / sf_cold / fs_hot | 77 / 67 / 65 / 68 / 71 | 44 / 57 / 42 / 57 / 48 | sigma 12.28419 / 11.86271 / 12.28657 / 11.6241 / 12.52591 mV |
| replica, 20 samples | tt | 465 | 262 | sigma 7.265097 mV |

Every other figure that the screen and detect75 benches print is the same to the printed digit
at every corner, except level_ramp_mv_per_ns at fs_hot (1.1501 before, 1.1502 after). The sa_offset
offsets and replica flip levels are the same in every sample. Of the 320 snm samples, read_snm_mv
moved in the last printed digit (0.001 mV) in 3, and read_snm_fraction in the sixth digit in 12,
because the drawn cells now share each sweep's Newton iterations (sweep points within 0.15 uV).
The nominal figure is the same in every sample. A deck at tt run by hand next to its before
version, with ngspice's own accounting, shows where the screen bench's saving comes from:

| Deck at tt | Points before | Points after | Iterations before | Iterations after | CPU s before | CPU s after |
|---|---|---|---|---|---|---|
| screen53 | 2413 | 1988 | 9032 | 7639 | 85.0 | 75.5 |
| screen35 (detect75 alike) | 2066 | 1604 | 7315 | 5680 | 73.2 | 60.0 |

Summed over the corners these benches took about 46 CPU minutes before and 33 after, and the
bitcell fault's snm rerun of 320 samples falls from about 9 to 4.5 minutes with the snm bench.
The sign-off stays far above 150 minutes, since the function bench and the other whole-macro
benches were not touched.

The .ic holds of the screen and replica benches are not where their time goes. The screen
deck's operating point took 226 of 9032 Newton iterations at tt (4.6 s of 81 s) and fell into
dynamic gmin stepping at every corner, and the replica deck's took 28 of 10,121. Skipping the
point's first Newton run saves about 1.4 s a deck with the same waveforms to the last digit
(127 iterations against 228), and seeding was not tried.

Tried and not kept:

- sa_offset trials stopped on SAO and SAOB alone (one under 0.3 V, the other over 1.3 V): 18 of
  64 samples at tt moved by one or two halvings (0.07 or 0.15 mV), sigma 12.27076 against
  12.28419 mV. Near the offset both outputs fall while st and sc hang at about 0.74 V, and the
  latch can still resolve the other way (sample 2, trial 13: SAO at 0.24 V at 0.91 ns, high at
  1.8 ns).
- The same stop without its guard on the last 10 ps: a stop met at a trial's final point stays
  pending, and the next trial then ends after its first point. At ss_cold sample 51 this gave
  an ngspice error (indexing a scalar) and 11.68 against 13.51 mV, and sf_cold samples 28 and 59
  failed the same way.
- The drawn cells swept one at a time in the merged snm run: the same sweeps to the last digit
  for sample 1 at tt, but 1.27 s of ngspice against 1.16 s for the two runs by hand, within the
  spread, where the joint sweeps take 0.44 s.
- A largest free step of 1 ns in the screen bench: 3% fewer iterations in screen35 at tt (6040
  against 6239), within the machine's spread, so 2 ns was taken (5680).
- A largest step of 0.5 ns or 1 ns in the replica bench in place of 0.2 ns: 2314 and 1278
  iterations against 5023 for sample 1, but its flip level moved from 771.513 to 771.807 and
  772.594 mV.

Left for later: the 40 ps bound of a test pulse could start later than the rising edge, but
WD rises about 2 ns after it and kicks the bitlines to 2.27 V at tt, so at most the first
1.5 ns (about 2% of the points) is free of events. The ramp's 100 ps span could also run
closer to the half-SNM edge, where the level falls about 5 mV/ns, and each ns gained would
save about 17 points (1% of a deck).

## Operating points of the power-down benches

Most of the CPU time of a power-down operating point goes into its nodesets and .ic holds, not into the devices. ngspice clears a forced node's matrix row by looking up every node of the circuit, so each forced node costs a pass over the whole matrix in every iteration where the force applies. On the code-000 deck of the retention bench at tt, the point took 44 Newton iterations and 65 s of matrix load with the 256 cell nodesets, and the same 44 iterations and 7.7 s without them (scratch decks on the loaded machine below, ngspice's own `rusage`). The level was the same and every cell ended decided, but nothing then sets the stored pattern, so the nodesets stay. A transient's own iteration on the same deck costs about 37 ms.

The retention bench now takes a plain operating point (`op`) for the first try at each code in place of a 2 ns transient and its operating point. The held repeat still runs the transient, since ngspice applies .ic only in a transient's operating point. On the code-001 deck at tt, run side by side, the plain point took 76.3 s of CPU against 80.4 s with the same 44 iterations and the same level (0.847874 V), so the change saves about 4 s a code and 28 s a corner.

CPU seconds (user and system) of `signoff sim --out build/runs/<folder> signoff/retsnap.toml retention --corner <corner>` under `/usr/bin/time`, before on commit 5875dfa and after on commit 9d9b18a. The machine carried up to five whole-macro runs of other jobs for most of the runs, and the same bench at tt took 446 s of CPU on the loaded machine and 163 s on a quiet one. Runs made at different times therefore do not compare, and the pairs marked side by side were started together from the two commits.

| Bench | Corner | Before (s) | After (s) | Figures before | Figures after |
|---|---|---|---|---|---|
| retention | tt, side by side on a quiet machine | 163 | 143 | code 000 to 111 at 0.82169, 0.84787, 0.87049, 0.89669, 0.92234, 0.94854, 0.9707, 0.99691 V, step 22.158 mV, range 175.22 mV, 29.193 nA, slope 0.071716 mV/ms | the same to every printed digit |
| retention | tt, loaded | 446 | 367 | as above | the same to every printed digit |
| retention | ss_cold, side by side on a quiet machine | 290 | 273 | code 000 to 111 at 0.92552, 0.94991, 0.97082, 0.99513, 1.0186, 1.0425, 1.0622, 1.0839 V, step 19.67 mV, range 158.34 mV, 22.176 nA, slope 0.11425 mV/ms, code 011 repeated with the hold | the same to every printed digit, the same repeat |
| retention | ss_cold, loaded | 700 (table above) | 1154 | code 000 0.92552 V, step 19.67 mV, range 158.34 mV, 22.176 nA | as above |
| retention | ff_hot, side by side on a quiet machine | 187 | 176 | code 000 to 111 at 0.54333, 0.57282, 0.59872, 0.6282, 0.6575, 0.68698, 0.71223, 0.7417 V, step 25.257 mV, range 198.37 mV, 194.02 nA, slope 0.00047 mV/ms, codes 000 and 001 repeated with the hold | the same to every printed digit, the same repeats |
| retention | ff_hot, loaded | 719 | 584 | as above | the same to every printed digit, the same repeats |
| retention | sf_cold, side by side, loaded | 313 | 276 | code 000 to 111 at 0.82613, 0.84991, 0.87007, 0.89387, 0.91675, 0.94056, 0.96034, 0.98414 V, step 19.778 mV, range 158.02 mV, 21.136 nA, slope 0.36586 mV/ms | the same to every printed digit |
| retention | fs_hot, side by side, loaded | 587 | 553 | code 000 to 111 at 0.57134, 0.60155, 0.62852, 0.65872, 0.68947, 0.71965, 0.74594, 0.77611 V, step 26.289 mV, range 204.78 mV, 443.86 nA, slope 0.00107 mV/ms, codes 000 and 011 repeated with the hold | the same to every printed digit, the same repeats |

The wake-up, start-up and hold benches are unchanged. On commit 5875dfa, on the same loaded machine, the wake-up bench took 573 s at tt (t_wake 69.87 and 62.87 ns, drift 0.0016 mV) and 585 s at ss_cold (72.835 and 65.919 ns, drift 0.0035 mV), and the start-up bench 333 s at tt (split 0.0087 mV) and 255 s at ss_cold (split 0.0102 mV).

Tried and not kept (scratch decks unless a bench is named, CPU seconds from ngspice's `rusage` or `/usr/bin/time`):

- Wake-up bench with the slave latch of each of the 22 dfxtp flops seeded to hold Q low (the level on every D at the start) and Newton run first in place of `noopiter`. At tt the point converged by Newton in 85 iterations and 79 s of analysis, against 101 s and 267 iterations of gmin stepping, with VVDD at 0.922352 V. At ss_cold the bench's first point converged by Newton, yet its first release took 457 s of wall time against 273 s, and the second release's point failed Newton and fell into gmin stepping (the run was stopped). A scratch deck of the same point at ss_cold failed Newton outright. Every iteration carries the 288 .ic holds of cells and output latches, so a long Newton run costs as much as gmin stepping.
- The same seeds without the low-node holds at tt: 84 iterations and 133 s of analysis, VVDD 0.922346 V against 0.922352 V.
- The wake-up bench's releases started by UIC from the node voltages of one operating point, so that the second release would need no point of its own. The point alone took 119 s at tt. Of the 16,125 node voltages that `save all` keeps, 14,439 are body nodes inside the kit's devices and take no .ic. KLU also refused an .ic on a node that only an ideal source drives, and the run stopped out of memory. With those left out, the releases started disturbed (Q at 1.909 V, RDY at 0.41 V and VVDD 0.38 mV high at the first point), which would move the drift figure.
- KLU for a code point of the retention bench (code 000, tt): Newton failed, gmin stepping left all 256 cells metastable at 0.6648 V.
- Nodesets on both nodes of each cell (code 000, tt): 58 s of matrix load against 65 s, level 0.821692 V. A nodeset on the low node alone took 59 s.
- The seven other codes as one DC sweep through PWL-driven trim bits in Gray order, ten steps a code: more than 384 s of CPU at tt without finishing, stopped.
- The seven other codes as `alter` steps and `op` in one process, with only the header nodes that do not depend on the code set and VVDD, bitlines and cells seeded at the code-100 level. At tt no point fell back and every cell was decided, with levels within 0.034 mV of the bench's (code 001 at 0.84784 V against 0.84787 V), in 449 s against about 530 s for seven processes of 76 s. It would need a fallback per code, since one note in the log cannot be told to a point, and it was not run at the other corners.
- The start-up bench's entry point with the low-node holds alone, without the high-node nodesets: 54 s against 73 s at tt, with the same words, device draws, undecided count and VVDD at the point. The pattern would then be set by .ic alone, and the end of the check was not compared, so it was not kept.
- Header-only points of all codes in one process: not made, since each such process took about 1 s.
