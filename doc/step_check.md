# Step check

The macro benches were rerun with every step bound halved (`RETSNAP_STEP=0.5`, `benches/stepcheck/run.sh`, run folders build/stepcheck) on commit c468a83 with the extracted slice, and set against the same benches at the normal bound. The normal-bound figures of function, access and wakeup are those of the clean-clone CI run of c468a83; power runs only at tt in CI, so it was also run at the normal bound here.

| Bench | Corner | Normal bound | Bound halved |
|---|---|---|---|
| function | sf_cold | errors 0, 5/3 flip 1, nominal 0, 3/5 flip 0, gap WD to PCHB 808.6 ps | errors 0, 5/3 flip 1, nominal 0, 3/5 flip 0, gap WD to PCHB 801.7 ps |
| function | ss_cold | errors 0, 5/3 flip 1, nominal 0, 3/5 flip 0, gap WD to PCHB 768.8 ps | errors 0, 5/3 flip 1, nominal 0, 3/5 flip 0, gap WD to PCHB 874.5 ps |
| access | sf_cold | 2.372 ns, 0 wrong | 2.304 ns, 0 wrong |
| access | ss_cold | 2.495 ns, 0 wrong | 2.475 ns, 0 wrong |
| wakeup | sf_cold | 70.32 ns | 70.41 ns |
| wakeup | ss_cold | 70.74 ns | 70.78 ns |
| power | sf_cold | 46.09 uA | 46.15 uA |
| power | ss_cold | 48.94 uA | 49.68 uA |

Every count and every pass or fail is the same with the bound halved. The access time moves by up to 0.07 ns (3%), because the word line's rise lies outside the bounded read window and its crossing is interpolated over free steps. The WD-to-PCHB gap at ss_cold moves by 106 ps for the same reason, and stays positive. The supply current moves by up to 1.5%.

These runs were made with the earlier bound, a PWL source with corners 1.8 bounds apart inside each window. The bound is now a sine-driven capacitor pair that holds steps to about 0.9 of the same bounds, and every run fails if a step touching a window is longer than its bound (doc/failures/latch-time-step.md). The step check has not been rerun with the new bound.

## Screen and detect75 benches

The screen bench took its own step bound and largest step, so `RETSNAP_STEP` did not reach it before commit 94a2092. Since then both its bounds (40 ps in a test pulse, 100 ps over the ramp span) and its largest step follow the scale. The screen and detect75 benches were run on commit 94a2092 at sf_cold and ss_cold with the normal bound and with `RETSNAP_STEP=0.5` (run folders build/runs, `signoff sim` one bench and corner at a time).

| Bench | Corner | Normal bound | Bound halved |
|---|---|---|---|
| screen | sf_cold | 5/3 flip 1, nominal 0, 3/5 flip 0, nominal 0, TOK 1 and 0, position 52.765%, replica gap 0.995 mV, overshoot 0.025 mV, rows open to FROZEN 23.110 ns | 5/3 flip 1, nominal 0, 3/5 flip 0, nominal 0, TOK 1 and 0, position 52.755%, replica gap 0.995 mV, overshoot 0.025 mV, rows open to FROZEN 23.113 ns |
| screen | ss_cold | 5/3 flip 1, nominal 0, 3/5 flip 0, nominal 0, TOK 1 and 0, position 61.140%, replica gap 1.369 mV, overshoot 0.012 mV, rows open to FROZEN 44.972 ns | 5/3 flip 1, nominal 0, 3/5 flip 0, nominal 0, TOK 1 and 0, position 61.131%, replica gap 1.369 mV, overshoot 0.009 mV, rows open to FROZEN 45.242 ns |
| detect75 | sf_cold | bridged flip 0, nominal 0 | bridged flip 0, nominal 0 |
| detect75 | ss_cold | bridged flip 0, nominal 0 | bridged flip 0, nominal 0 |

Every count and every pass or fail is the same with the bound halved, and the level position moves by 0.01 points. The freeze at ss_cold moves by 0.27 ns, most of it from the 100 ps ramp span, where the start of the ramp steps WDG up by about 50 mV. The earlier bound of 20 ps over the whole pulse, halved by hand at tt, moved the freeze by 1 ps.

### The screen bench's bounds since commit 18b0b69

The screen and detect75 benches now bound a test pulse at 40 ps only up to 2 ns after their own
pulse end, with a largest free step of 2 ns elsewhere (doc/ci_time.md). Both were rerun on
commit 64fa44e at sf_cold and ss_cold (the extracted slice and kit cells with our other blocks as schematic netlists, as in CI) with `RETSNAP_STEP=0.5` (`signoff sim -j 1 --out
build/runs/sc_BENCH_CORNER signoff/retsnap.toml BENCH --corner CORNER`), and set against the
normal-bound runs with the same bounds on commit 18b0b69 (doc/ci_time.md, screen table). The
normal-bound runs of the CI of 64fa44e were not kept, so they were not compared here.

| Bench | Corner | Normal bound (18b0b69) | Bound halved (64fa44e) |
|---|---|---|---|
| screen | sf_cold | 5/3 flip 1 and 0, 3/5 flip 0 and 0, TOK 1 and 0, position 52.765%, replica gap 0.99517 mV, overshoot 0.025043 mV | 5/3 flip 1 and 0, 3/5 flip 0 and 0, TOK 1 and 0, position 52.754%, replica gap 0.99457 mV, overshoot 0.025125 mV, rows open to FROZEN 23.113 ns |
| screen | ss_cold | 5/3 flip 1 and 0, 3/5 flip 0 and 0, TOK 1 and 0, position 61.14%, replica gap 1.3687 mV, overshoot 0.011802 mV | 5/3 flip 1 and 0, 3/5 flip 0 and 0, TOK 1 and 0, position 61.131%, replica gap 1.3694 mV, overshoot 0.0089942 mV, rows open to FROZEN 45.242 ns |
| detect75 | sf_cold | bridged flip 0, nominal 0 | bridged flip 0, nominal 0 |
| detect75 | ss_cold | bridged flip 0, nominal 0 | bridged flip 0, nominal 0 |

Every count and every pass or fail is the same with the bound halved, and the level position
moves by 0.01 points, as with the earlier bounds. These halved runs shared the machine with the
first start of the CI run of 64fa44e, which was killed for memory (doc/ci_time.md).

## Power bench at tt with the read and write pulses

The power bench was run at tt with `RETSNAP_STEP=0.5` (`signoff sim -j 1 signoff/retsnap.toml power --corner tt`, extracted slice and kit cells) on commit dbb79a0 and on commit 6320286, the circuit before rs_wdref's idle pfets were lengthened, and set against the normal bound on the same machine (8 cores at 2.0 GHz). The normal-bound figure of dbb79a0 is that of its CI run.

| Commit | Normal bound | Bound halved |
|---|---|---|
| 6320286 | 49.715 uA, write 5.565 pC, read 4.386 pC | 50.081 uA, write 5.637 pC, read 4.377 pC |
| dbb79a0 | 50.004 uA, write 5.623 pC, read 4.382 pC | 50.137 uA, write 5.654 pC, read 4.375 pC |

With the bound halved both circuits read above the 50 uA of supply_current, so the figure of 49.7 uA that met the row rested on the step. The write charge carries the difference. The two circuits differ by 0.06 uA with the bound halved. rs_wdref's inputs (WD, WDB, TMR) are held by rs_ctrl in read and write cycles, which was not probed in these runs.
