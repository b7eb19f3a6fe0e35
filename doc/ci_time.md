# CI time

Run time of each bench in the clean-clone run of `.ci/run` on 2026-12-23 (commit 8773a02),
taken from the first and last file times of every run folder under build/signoff/retsnap.
Each run is one single-threaded ngspice job with its Python, and `make signoff` ran six jobs
at once, since a whole-macro transient holds about 3.3 GB. The faults' reruns are not in the
table.

| Bench | Runs | Minutes, all runs | Longest run (min) |
|---|---|---|---|
| function | 5 corners | 186 | 41.3 (fs_hot) |
| wakeup | 5 corners | 57 | 13.0 |
| retention | 5 corners | 40 | 9.8 |
| startup | 5 corners | 38 | 8.5 |
| screen | 5 corners | about 45 | 8.6 (fs_hot not timed, about 9) |
| detect75 | 5 corners | 20 | 5.8 |
| access | 5 corners, 5 more under the SAE fault | 11, and about 11 | 2.6 |
| snm | 64 samples at 5 corners, and again under the bitcell fault | 9, and about 9 | 0.05 |
| sa_offset | 64 samples at 5 corners | 6 | 0.03 |
| hold | 5 corners | 5 | 1.9 |
| replica | 20 samples at tt | 5 | 0.4 |
| power | tt | 3.6 | 3.6 |

The whole macro sign-off is about 440 CPU minutes, and the run of `make signoff` on eight
cores took about 90 minutes of wall time. That is over the 30-minute aim and the 150-minute
CPU aim, and on a machine with two cores it would pass the 120 minutes that a CI run may
take. It stands in signoff/pending as ci_time.

The function bench is most of it. Since the last recorded run it gained the step bound (every
20 ps over each read's latch decision, every 40 ps over each test pulse), test cycles whose
clock stays high for 100 ns, and the replica column with 540 devices, and each function run
now takes 36 to 41 minutes. The power-down benches carry the replica too, which made the retention bench about three
times longer. The next cuts are the function bench's march and screens on fewer cycles
(the 3/5 screen rewriting only the rows that change), a replica column with fewer devices, and
SAE fired earlier, which also shortens every read.
