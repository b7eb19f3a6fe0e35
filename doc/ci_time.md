# CI time

Run time of each bench at tt, taken from `signoff sim signoff/retsnap.toml BENCH --corner tt`
on 2026-12-22 (one ngspice thread each; the function bench by `time`, the others from the
first and last file times of their run folders, so they include the bench's own Python).

| Bench | Runs in a sign-off | CPU per run at tt (min) |
|---|---|---|
| function | 5 corners | 18.2 |
| detect75 | 5 corners | about 6 (screen only, measured with an earlier header) |
| wakeup | 5 corners | 7.5 |
| retention | 5 corners | 2.6 |
| access | 5 corners, and 5 more under the SAE fault | 2.1 |
| startup | 5 corners | 2.0 |
| hold | 5 corners | 0.4 |
| snm | 64 samples at 5 corners, and again under the bitcell fault | 0.03 a sample |
| power | tt | 2.3 |

Total CPU is about 235 minutes, so 29 minutes over 8 cores, and with the longest run (the
function bench, about 20 minutes) the sum is about 50 minutes against the 30-minute aim. The
function bench is the first to shorten. This stands in signoff/pending as ci_time. 

## Whole run

The clean-clone CI run of 2026-12-22 took 1645 s (27 minutes) in its spec check and 216 s in
its faults check, but its function and detect75 runs were killed for memory (see
doc/failures/ci-whole-macro-memory.md), so a whole run with those benches finishing will take
longer, near the 50 minutes estimated above.
