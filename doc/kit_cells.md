# Kit cells from their extracted layout

Every sky130_fd_sc_hd cell in the macro benches (24 cells of rs_ctrl, rs_rowdec, rs_dio and the
pin drivers, and the clkbuf_4 that drives CLK in the power bench) is simulated from its extracted layout, capacitance only, as the slice's own
configuration already did. Each is a `[[cell]]` entry of signoff/retsnap.toml with
`parasitics = "c"` and an empty `schematic`, so the [library] schematic path does not apply.
The kit's plain SPICE has no junction areas and no wiring, and three clkdlybuf4s50_1 in a row
take 1.16 ns from it against 1.54 ns extracted at tt.

## Step-bound tables

The read's step bound sits around the corner's SAE time, and the test pulse's bound runs to 5 ns
past the corner's pulse end (benches/rsbench.py). Both were retaken on the extracted cells. The
SAE times come from the access bench at each corner on commit 90ef617 (a first run with the old
table stopped on the SAE check and printed where SAE rose). The pulse ends come from the
function bench's `test_end_ns`: tt, ss_cold and fs_hot from scratch runs, and ff_hot and sf_cold
from the clean-clone CI run of commit 4ca7207, which still held the plain-cell figures for those
two corners and whose pulses ended 1.4 and 3.6 ns later, inside the 5 ns past them.

| Corner | SAE after the edge, plain (ns) | extracted (ns) | Pulse end, plain (ns) | extracted (ns) |
|---|---|---|---|---|
| tt | 3.12 | 4.36 | 50.1 | 52.4 |
| ss_cold | 4.96 | 7.08 | 55.0 | 57.6 |
| ff_hot | 2.45 | 3.12 | 53.1 | 54.5 |
| sf_cold | 4.65 | 6.70 | 31.9 | 35.5 |
| fs_hot | 3.85 | 5.34 | 106.1 | 108.7 |

The ff_hot and sf_cold pulse ends entered the table after the CI run of 4ca7207, so a whole CI
run has not been made with them yet. They only lengthen the bounded span, and the function bench
run alone at those two corners on them (`signoff sim`, commit 0b2cc71) gave every figure as in
the CI run, in 2029 and 2055 CPU seconds.

## What moved

Figures of the clean-clone CI runs of commit fc455b9 (plain kit cells) and commit 4ca7207
(extracted kit cells). Both simulate the column slice from its extraction and the other blocks
from their schematic netlists. Every row of the specification and of the project gives the same
verdict in both runs, and both planted faults of retsnap.toml were caught in both.

| Figure | Corner | Plain cells | Extracted cells |
|---|---|---|---|
| access, WL to SAO or SAOB (ns) | tt / ss_cold / ff_hot / sf_cold / fs_hot | 1.37 / 2.49 / 1.09 / 2.36 / 1.76 | 1.90 / 3.26 / 1.17 / 3.12 / 1.91 |
| bitline split at SAE (mV) | same | 1573 / 1459 / 1749 / 1450 / 1406 | 1615 / 1471 / 1768 / 1460 / 1436 |
| supply current, 10 MHz R/W (uA) | tt | 60.5 | 66.6 |
| wake-up (ns) | same five | 68.6 / 70.7 / 67.8 / 70.3 / 69.3 | 69.9 / 72.8 / 68.5 / 72.5 / 70.8 |
| VVDD sag in a test pulse (mV) | same five | 26.3 / 16.8 / 40.9 / 14.4 / 26.8 | 26.3 / 16.8 / 40.9 / 14.4 / 26.8 |
| function errors, flips at 5/3 and 3/5 | every corner | 0, 1, 0 | 0, 1, 0 |
| frozen level in the window (%) | same five | 43.8 / 61.1 / 80.0 / 52.7 / 50.1 | 43.8 / 61.1 / 80.0 / 52.8 / 50.1 |
| replica against array level (mV) | same five | 1.68 / 1.37 / 2.69 / 0.98 / 3.94 | 1.68 / 1.37 / 2.70 / 1.00 / 3.94 |
| stretch: bridged cell at 75% flagged | same five | 0 / 0 / 0 / 0 / 0 | 1 / 0 / 0 / 0 / 0 |
| hold SNM at code 100, retention current | every corner | README table | within 0.1% |
| clamp start-up split (mV) | same five | 0.011 / 0.006 / 0.000 / 0.019 / 0.000 | 0.009 / 0.010 / 0.000 / 0.038 / 0.000 |

The access time grows by 0.08 to 0.77 ns, most at the slow corners, where the SAE chain of
three clkdlybuf4s50 cells and the o21a latch slow the most. It stays under the 5 ns limit. The
row opens until SAE in this design, so the longer chain also lengthens the read pulse, and the
split at SAE grows by 10 to 40 mV. The supply current grows by 6.1 uA at tt and stays over its limit.
The extracted periphery switches more capacitance and every read swings its bitline for longer,
but the split of the current by block was not measured again. The screen,
the power-down figures and the test pulse's level hardly move, because the array, the header
and rs_wdref are our own transistors and only the pulse's timing depends on kit cells. The 75%
stretch screen now flags the bridged cell at tt, which was not analysed further. The clamp
start-up split moved because the power-down benches now seed their operating points
differently (doc/failures/power-down-point-seeding.md), and stays far below its 20 mV limit. Figures not listed here are within the rounding of the README's table.
