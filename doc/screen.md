# Weak-detect screen

The test level of a weak-detect cycle is referenced to a replica column. Every linked bitline pair is held by two NMOS followers from VDD whose gates are on one shared line, WDG. rs_wdref holds a replica column on the same WDG, built from copies of the array's own devices, with one minority cell made weaker than a nominal cell. WDG starts at VDD and falls slowly, so every linked pair falls with it, and the ramp stops when the replica's weak cell flips. Cells weaker than the replica cell then flip at the frozen level, and the others keep their data.

## Column holders (rs_wdsw)

| Device | Size (W/L um) | Gate | Reason |
|---|---|---|---|
| link | 3/0.15, nf=2 | WD | sets the 5/3 split; a wider link let the half-SNM cell flip at 3/5 |
| follower, each line | 60/0.15, nf=12 | WDG | starts the level above the window at sf_cold with WDG at VDD, and keeps the level within 2 mV when one cell of the column flips |
| keeper enable, each line | 4/0.15 | WDB | off outside a test |
| cross-coupled keeper, each line | 2/0.15 | other line | holds the higher line when a cell flips |

WDG is held at VSS while WD is low, so the followers and keepers are off in every read and write.

## Reference (rs_wdref)

The replica column has eight cells on VVDD, each made of eight copies of every rs_bitcell device at the cell's own width and length. Wider devices fall into other bins of the SKY130 models and did not flip with the array cell (doc/failures/replica-model-bins.md). Its link, followers and keepers are eight copies of the rs_wdsw devices, so the replica pair sits at the level of an array pair for the same WDG. The weak cell is in row 6 and has eleven BL-side access copies against eight of every other device (1.375 times the access width). Of the sizings tried, extra BL-side access tracked the bridged cell over the corners best, where narrower pull-downs did not (doc/failures/replica-weak-cell-sizing.md).

| Part | Devices | Function |
|---|---|---|
| reset | eight 1/0.15 NMOS per cell, gate WDB | rewrites 5/3 (rows 0 to 4 hold 0) while WD is low |
| precharge | 4/0.15 PMOS per line, gate replica word line | holds the replica pair at VDD until its row opens |
| word line driver | 1/0.5 and 6.5/3 inverters from TMR, the second pull-up 0.18 um long | opens the eight replica rows with the array rows |
| ramp release | two 0.42/4 inverters after TMR, and a NAND with TMR | starts the ramp about 2 ns after the rows open and ends it as soon as TMR falls |
| start pull-up | 208/0.2 PMOS, through a NAND of WD and the release | holds WDG at VDD from WD until the ramp starts, and again from TMR's fall until WD falls |
| rest pull-down | 2/0.15 NMOS, gate WDB | WDG at VSS outside a test |
| ramp | 1/0.15 stop, 1/0.15 run, 0.42/4 source in series | discharges WDG; the stop switch sits next to WDG |
| detector | inverter on the weak cell's q (trip near 1 V) with its pull-up through a 4/0.18 PMOS on WDB, two inverters after it | FROZEN, and frozen_n to the stop switch; off while WD is low |

The start pull-up is large because the rows pull every pair from VDD to about 0.9 V within 200 ps when they open, and the follower gates couple that fall into WDG (doc/failures/wdg-start-coupling.md). The detector watches q rather than qb, since at a level near 0.6 V a flipped cell first rests with both nodes near the bitlines (doc/failures/replica-detector-node.md).

While WD is low the replica's q6 sits at VVDD, which in power-down is 0.6 to 1.3 V below VDD, so the detector's pull-up is cut off then (doc/failures/replica-detector-power-down.md). rs_wdref's VDD current is part of the retention current. Every PMOS that stands off VDD while WD is low is therefore 0.18 um or longer, because at ff_hot a 0.15 um pfet_01v8 leaks about 29 nA/um there. The start pull-up is 0.2 um long. Its larger gate steps WDG up by about 67 mV at tt when it lets go at the start of the ramp, and the ramp takes about 3 ns to come back down.

## Test pulse (rs_ctrl)

- WD and PCHB rise together at clock_late, as before.
- TMR follows WD through four dlygate4sd3_1 cells, so WDG is at VDD when the rows open.
- FROZEN goes through three dlygate4sd3_1 cells (the flip time) to flip_done, which ends TMR. TMR also ends with clock_late, whichever is first.
- TOK is a dfrtp_1 clocked by flip_done, clock_late and test together, so it is set only when the flip time ends inside the clock's high time. It is cleared by PD and by a pulse between WD and the delayed WD at the start of every test cycle, before any row opens.
- The rows close first, WD falls once WLREP is below 0.2 V, and PCHB falls after WD, as before.

## Bench

The `screen` bench runs one rs_slice with the bridge in row 6, one nominal column of eight rs_bitcell with rs_wdsw, rs_precharge and 25 fF a line (x0), rs_wdref, rs_header, rs_rowdec and rs_ctrl. The other fourteen nominal columns are represented by current-controlled sources that draw x0's VVDD, VDD and WDG currents fourteen more times, so the header, the 1 ohm supply resistor and the ramp carry the whole array's test current. The pins are driven through sky130_fd_sc_hd__buf_2 from sources with 100 ps edges. A capacitor pair driven by a sine and a cosine (the step bound of the macro benches) holds every step of a test pulse to 40 ps, half the bound of the macro's test pulses, from CLK's rise to 2 ns after this bench's own pulse end (a table in the bench), and the step is free up to 2 ns outside those spans. Every run fails if TMR fell or a saved cell flipped outside them. At tt, ss_cold, ff_hot and fs_hot the ramp before the window takes 100 ps instead, from 2 ns after the rows open to 2 ns before the level comes within 40 mV of the half-SNM edge (a table in the bench). Every run fails if the rows opened less than 1 ns before that span or if the array or column level came within 25 mV of the bridged cell's flip level in it, and prints the least height as ramp_margin_mv (60.2 to 70.4 mV over the corners in the CI run of commit dbb79a0). At sf_cold the level settles 16 mV above the half-SNM edge as the rows open, so the whole pulse keeps 40 ps there. A free step over the ramp was tried, with the earlier 160/0.15 start pull-up, and not kept: WDG stepped up by about 50 mV where the ramp starts, a 0.5 ns step put that step 20 mV high, and the freeze came 2.9 ns late at tt. With `RETSNAP_STEP=0.5` (20 ps in the pulse, 50 ps over the ramp) the screen and detect75 benches gave the same counts at sf_cold and ss_cold, level positions within 0.01 points and the freeze within 0.27 ns (doc/step_check.md). The cells' states are set by .ic, and the bridge is found at each corner by the butterfly search of the function bench.

The window edges are measured on two rs_bitcell with both bitlines forced by the bench at L - s/2 and L + s/2, L falling 0.5 mV/ns, where s is x0's split at the freeze, the cells sit on the VVDD of the freeze and their word line at the word-line level of the freeze. A first version took the word line at the ideal VDD while the real rows sit 35 to 40 mV lower through the supply resistor, which put the edges too high.

Both runs also give the highest voltage on any saved bitline (xcol, x0 and the replica pair) and on WDG over the whole run. It is printed as line_peak_v and as line_peak_mv above the corner's VDD, and the node, run and time are written on a line of their own in the bench's log. The function bench prints the same figures over both lines of all sixteen columns, the replica pair and WDG. The rows screen_line_peak and function_line_peak hold them at VDD + 0.1 V, because above that a closed row's access device sees more than its rating and the precharge PMOS drains are forward-biased. The figure is listed as printed, since a pair that only precharges stays at the macro's VDD, which sits behind 1 ohm, and reads a little below zero.

## Results

From the `screen` bench in the clean-clone CI run of commit dbb79a0, with the column slice (xcol) simulated from its Magic extraction and the other blocks on their schematic netlists. Levels are the mean of a pair, splits are BLB - BL, and the window edges are taken at x0's split, VVDD and word-line level at the freeze.

| Figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| nominal edge (V) | 0.7146 | 0.5821 | 0.8398 | 0.7033 | 0.5123 |
| half-SNM edge (V) | 0.7905 | 0.6232 | 0.9039 | 0.7398 | 0.5908 |
| window (mV) | 75.9 | 41.1 | 64.1 | 36.6 | 78.4 |
| frozen level (V) | 0.7478 | 0.6071 | 0.8899 | 0.7223 | 0.5517 |
| level_position_pct (40 to 90) | 43.8 | 60.9 | 78.1 | 52.1 | 50.1 |
| split at the freeze (mV) | 36.0 | 29.8 | 43.7 | 32.2 | 39.1 |
| replica_gap_mv (2 or less) | 1.68 | 1.37 | 3.04 | 1.00 | 3.94 |
| overshoot_mv (3 or less) | 2.399 | 0.009 | 0.012 | 0.017 | 2.097 |
| level ramp at the freeze (mV/ns) | 3.10 | 1.81 | 4.45 | 2.46 | 1.12 |
| rows open to FROZEN (ns) | 44.0 | 49.1 | 47.4 | 26.1 | 94.6 |
| CLK rise to pulse end (ns) | 51.2 | 57.0 | 52.6 | 37.0 | 103.4 |
| level step at the bridged flip (mV) | 1.83 | 6.88 | 0.16 | see below | -0.92 |
| split step at the bridged flip (mV) | 28.6 | 16.1 | 28.2 | 18.5 | 21.4 |
| minority cells of the bridged column flipped | 0 | 0 | 0 | 0 | 0 |
| VVDD sag in the pulse (mV) | 24.9 | 15.8 | 38.9 | 13.9 | 25.3 |
| tok / tok_short | 1 / 0 | 1 / 0 | 1 / 0 | 1 / 0 | 1 / 0 |
| 5/3: bridged flip / nominal flips | 1 / 0 | 1 / 0 | 1 / 0 | 1 / 0 | 1 / 0 |
| 3/5: bridged flip / nominal flips | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |

At sf_cold the bridged cell flips while the rows open, since the start level is only 8 mV above the half-SNM edge there, so its level step is not a step at the frozen level. The header's sag stays under 50 mV at every corner.

The least clock-high time of a test cycle is the time from CLK's rise to the end of the pulse at the slowest corner. On the whole macro with the extracted slice it is 114.1 ns at fs_hot (55.9 at tt, 61.7 at ss_cold, 57.8 at ff_hot, 38.6 at sf_cold, test_end_ns of the function bench in the CI run of commit dbb79a0), which is later than on this column bench because the WDG ramp carries the wiring of sixteen drawn slices. The datasheet should give 120 ns, and both the function bench and this bench use 120 ns for the long test cycle and 4 ns for the short one, which no corner can finish.

### Bitline and WDG peak

From `signoff sim -j 1 --out build/lp/screen_CORNER signoff/retsnap.toml screen --corner CORNER` on commit d5d1d71 (extracted column slice, the other blocks on their schematic netlists), with PCHB still rising with WD:

| Corner | line_peak_v (V) | line_peak_mv (100 or less) | Node | Start of a test cycle: xcol, x0, replica pair (V) | WDG after the pulse ends (V) |
|---|---|---|---|---|---|
| tt, 1.80 V | 2.2738 | 473.8 | x0 BL, 2.56 ns into the long test cycle | 2.19, 2.27, 2.25 | 1.981 |
| ff_hot, 1.98 V | 2.5278 | 547.8 | replica BL, 1.73 ns into the short test cycle | 2.43, 2.52, 2.53 | 2.043 |

screen_line_peak misses at both corners, as expected while the pairs float when WDG rises. WDG itself also goes above VDD after the pulse ends. It is still frozen when TMR falls and the rows close, and as the linked pairs rise from the frozen level the followers' gate coupling lifts it from 1.59 V to 1.98 V at tt (VDD + 0.18 V). It stays there for about 11 ns, until it is pulled back to VDD while WD is still high (WD falls with CLK, 74 ns after TMR at tt). At ff_hot it reaches 2.04 V. At tt that alone misses the row, so PCHB held low while WDG rises will not be enough there.

The function bench at tt on the same commit (`signoff sim -j 1 --out build/lp/function_tt signoff/retsnap.toml function --corner tt`, 1896 CPU seconds, 15212 time points) gave line_peak_v 2.2262 V and line_peak_mv 426.2 on the replica BL, 0.44 ns after WD rises in the 5/3 test cycle. Both test cycles lift every array pair to 2.180 V, above VDD + 0.1 V for 2.9 ns, and the replica pair to 2.226 V. WDG reaches 1.941 V after each pulse and stays above VDD + 0.1 V for 10.4 ns. Outside the test cycles no bitline goes above 1.833 V.

The screen bench at ss_cold, sf_cold and fs_hot and the function bench at every corner but tt were not run.

PCHB now stays low until two delay cells after WD, so the precharge is on while WDG rises, and rs_wdref holds WDG at VDD again as soon as TMR falls. The screen bench on the working tree of that change (`signoff sim -j 1 signoff/retsnap.toml screen --corner CORNER`, extracted column slice) kept every other figure (level position 43.8, 61.1, 80.0, 52.8 and 50.2% at tt, ss_cold, ff_hot, sf_cold and fs_hot, no nominal flip, TOK as before), and gave these peaks:

| Corner | line_peak_mv (100 or less) | xcol and x0 pairs (V) | Replica pair (V) | WDG (V) |
|---|---|---|---|---|
| tt, 1.80 V | 445.4 | 2.01, 2.05 | 2.25 | 1.84 |
| ff_hot, 1.98 V | 545.0 | 2.23, 2.27 | 2.53 | 2.03 |
| ss_cold, 1.62 V | 353.5 | 1.80, 1.82 | 1.97 | 1.65 |
| sf_cold, 1.62 V | 398.8 | 1.82, 1.84 | 2.02 | 1.64 |
| fs_hot, 1.62 V | 371.5 | 1.81, 1.83 | 1.99 | 1.77 |

WDG stays within VDD + 0.1 V at four corners but reaches VDD + 0.15 V at fs_hot, 0.7 ns after TMR falls at the clock's fall in the test cycle with the short clock-high time (CI run of commit 9911875, screen53 at fs_hot), so the hold after the pulse does not cover a pulse cut by CLK there, and the array pairs rise 0.2 to 0.25 V less than before at tt and ff_hot. The replica pair, whose own 4 um precharge is small against eight 60 um followers on each line, still reaches 0.35 to 0.55 V above VDD, and the array pairs 0.18 to 0.29 V, so screen_line_peak stays in signoff/pending. The precharge is on but cannot hold a line against WDG's 0.5 ns rise through the followers' gates. A slower start of WDG, within the two delay cells before PCHB rises, and a replica precharge scaled with the rest of the replica column are the next tries.

## Mismatch

The `replica` bench forces the replica pair of rs_wdref around a falling level (35 mV split, 0.5 mV/ns) and takes the level at which FROZEN rises. Over 20 fixed-seed mismatch samples at tt (`signoff sim signoff/retsnap.toml replica --corner tt --samples 20`, schematic, build/signoff/replica_tt) the flip level ran from 762.2 to 789.7 mV with a sigma of 7.27 mV, against a budget of 2 mV. With 3 sigma the frozen level at tt spans 43.8% plus or minus 28.7 points, so 15 to 72% of the window, and at sf_cold 3 sigma (21.8 mV) is 60% of the 36.6 mV window.

A scratch run of 16 single cells at tt with forced bitlines (one seed) gave a flip-level sigma of 33 mV for one array cell, about half the tt window. The flip at a low level is set mostly by the q side (access against the 0.42 um pull-up), whose mismatch the read SNM butterfly at full bitlines hardly sees. Eight copies bring the replica to 7.3 mV, and 2 mV would take about 270 copies. The same spread also means that unbridged cells with ordinary mismatch reach the frozen level, which the recorded screen run on the whole macro with mismatch must count.


### Whole macro with mismatch

`signoff sim -j 2 --out build/mismatch benches/mismatch/mismatch.toml screen_mc` (the command of `make mismatch` with two jobs, commit c468a83, extracted slice) ran the 5/3 and 3/5 screens of the function bench with the kit's mismatch, three fixed seeds at tt and fs_hot. The bridged cell was flagged at 5/3 and held at 3/5 in all six, but unbridged cells flipped in every one:

| Sample | 5/3 bridged / other flips | 3/5 bridged / other flips |
|---|---|---|
| tt 1 | 1 / 4 | 0 / 6 |
| tt 2 | 1 / 16 | 0 / 13 |
| tt 3 | 1 / 1 | 0 / 3 |
| fs_hot 1 | 1 / 4 | 0 / 4 |
| fs_hot 2 | 1 / 15 | 0 / 12 |
| fs_hot 3 | 1 / 2 | 0 / 2 |

With mismatch the screen rejects good dies. This is the spread seen on single cells above (a flip-level sigma of about 33 mV, half the tt window) together with the replica's own 7.3 mV sigma, so the level must sit lower in the window or the window must widen before the screen can pass a die with ordinary mismatch.

## Open items

- The half-SNM cell held at 3/5 at ff_hot on this bench with the extracted slice, in a run made before the pulse-end fix (doc/failures/tmr-reopen-after-freeze.md) as well as in the CI run. On the schematic slice it had flipped there with the level frozen at 80% of the window. The extraction and the wider spacing of the step-bound corners came in together and were not run apart, so which of them cleared it is not known.
- The 75% stretch screen (detect75) flags the bridged cell at no corner in the same CI run. On the schematic slice it flagged it at tt, ff_hot and sf_cold.
- replica_gap_mv is 2.69 at ff_hot and 3.94 at fs_hot against 2. The three extra BL-side access copies of the weak cell load only the replica's BL, and the replica's reset and precharge devices have no counterpart in an array column.
- The replica's mismatch sigma is 7.27 mV against 2 mV (above).
- level_position_pct spreads from 44% (tt) to 80% (ff_hot) without mismatch, so little room is left at either end.
- The followers grew from 15.5 to 60 um a line, which adds junction and overlap capacitance to every bitline. On the schematic the access time at tt stayed at 1.22 ns, while the supply current at tt rose from 38.3 to 45.5 uA (limit 50), in the clean-clone CI run of 2026-12-23.
- The replica cells sit on VVDD and add about 64 cells' leakage (a quarter of the array) in power-down, and rs_wdref's own VDD current is counted in the retention current as well. In the CI run of commit dbb79a0 the retention current at ff_hot was 198.8 nA (limit 1000, stretch 300), 4.8 nA of it from rs_wdref's VDD.
- With PCHB rising with WD, WDG rising to VDD lifts the floating array pairs to about 2.27 V at tt before the rows open. No cell was disturbed by it at any corner, but the pairs then sit 0.47 V above VDD for about 2 ns.
- On the whole macro the function bench met function_corners and every detect row at all five corners in the CI run of commit dbb79a0, on the extracted slice.
