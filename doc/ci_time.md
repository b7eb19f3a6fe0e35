# CI time

Run time of each bench in the clean-clone run of `.ci/run` on 2026-12-23 (commit c468a83), taken
from the first and last file times of every run folder under build/signoff/retsnap. Each run is
one single-threaded ngspice job with its Python, and `make signoff` ran up to six jobs at once,
since a whole-macro transient holds about 3.5 GB. The faults' reruns are given from the
sign-off's own time for the faults group.

| Bench | Runs | Minutes, all runs | Longest run (min) | Previous run (commit 8773a02) |
|---|---|---|---|---|
| function | 5 corners | 174 | 37.1 (fs_hot) | 186 |
| startup | 5 corners | 53 | 11.8 | 38 |
| retention | 5 corners | 48 | 12.6 | 40 |
| wakeup | 5 corners | 37 | 9.2 | 57 |
| screen | 5 corners | 22 | 5.8 | about 45 |
| detect75 | 5 corners | 13 | 3.9 | 20 |
| access | 5 corners | 12 | 2.6 | 11 |
| snm | 64 samples at 5 corners | 9 | 0.05 | 9 |
| hold | 5 corners | 6 | 2.3 | 5 |
| sa_offset | 64 samples at 5 corners | 5 | 0.03 | 6 |
| replica | 20 samples at tt | 5 | 0.2 | 5 |
| power | tt | 4 | 3.8 | 3.6 |
| faults | access at 5 corners under the SAE fault, snm under the bitcell fault | about 21 | | about 20 |

The macro sign-off took 3983 s for its spec group and 4261 s for both configurations, about
410 CPU minutes in all. That is still over the 30-minute aim and the 150-minute CPU aim, and on
a machine with two cores it would pass the 120 minutes that a CI run may take. It stands in
signoff/pending as ci_time.

Since the previous run, the step-bound corners are spaced 1.8 times the bound instead of at
the bound (doc/failures/latch-time-step.md), which took the screen bench from about 45 to 22
minutes. The wake-up bench runs eight cycles instead of eleven. The function bench gained
less, because its test cycles now keep CLK high for 120 ns and its pulse-end windows grew with
the extracted slice (up to 111 ns at fs_hot). The power-down benches (startup, retention) took
longer too, and the run was not split to show why. The function
bench is still most of it, and the next cuts are its march and screens on fewer cycles and a
replica column with fewer devices.
