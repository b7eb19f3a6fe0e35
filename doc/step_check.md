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
