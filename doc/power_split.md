# Supply current by block group

The supply-current row is judged on the sum of I(VDD) and I(VDDM), which does not say which
blocks draw the charge. `make powersplit` runs the power bench's row stimulus (10 MHz, writes of
0x5555 and 0xAAAA to row 5 with a read after each, four warm-up cycles and four measured ones,
CLK through a sky130_fd_sc_hd__clkbuf_4 and every other pin through a buf_2) on a copy of the
top subcircuit in which the VDD pin of every instance is fed through a 0 V source of its block
group. The copy is written into the run folder from spice/retsnap.spice at run time, so it
always follows the top. VDDM feeds only the header, and through it the array, so its source
stands for both. The average is taken over the four measured cycles, and the charge of a write
or a read cycle is the mean over the two cycles of that kind, from one rising edge to the next.
The run fails when the groups do not add up to the supplies' own current within 0.1%, or when a
read returns the wrong word.

## Split at tt with the write's row at the second tap

Run: `make powersplit` on the circuit of commit d50cff0 (on a copy of its working tree before
the commit, with the same devices), in which a write's row opens from the second tap of the
pulse chain and WEN waits for PCHB (doc/read_pulse.md), CLK through a clkbuf_4, extracted slice
and kit cells. There the row closed at the fourth tap; it now closes at a fifth, in a write only,
and the split was not taken again. With the fifth tap the power bench gave 51.143 uA at tt, 5.725 pC
in a write cycle and 4.508 pC in a read cycle (same stimulus and clock driver, CI run of commit
e816ffd).

| Blocks | Current (uA) | Write cycle (pC) | Read cycle (pC) |
|---|---|---|---|
| 16 slices | 23.78 | 3.112 | 1.648 |
| rs_ctrl | 14.17 | 1.253 | 1.574 |
| 16 rs_dio | 8.60 | 0.710 | 1.014 |
| rs_rowdec | 2.81 | 0.296 | 0.268 |
| rs_header (VDD pin) | 0.03 | 0.003 | 0.003 |
| rs_wdref (VDD pin) | 0.00 | 0.000 | 0.000 |
| VDDM (header and array) | 1.04 | 0.209 | 0.001 |
| Sum | 50.43 | 5.583 | 4.507 |

The sum is over the 50 uA of supply_current (signoff/pending). Against the split of commit
9911875 below, taken with CLK through a buf_2, the slices draw 0.83 uA less, rs_ctrl 1.03 uA
more, VDDM 0.39 uA more (in the write, when the cells flip) and rs_dio 0.19 uA more. The tables
below are of earlier circuits, with CLK through a buf_2.

## Split at tt before the pulses

Run: `make powersplit` (`signoff sim -j 1 --out build/powersplit benches/powersplit/powersplit.toml
power_split --corner tt`) at commit cafc885, with the extracted column slice and the kit cells
extracted, 245 s of CPU. In the design at that commit a write holds the row and WEN until CLK
falls.

| Blocks | Current (uA) | Write cycle (pC) | Read cycle (pC) |
|---|---|---|---|
| 16 slices | 41.74 | 4.695 | 3.653 |
| rs_ctrl | 12.50 | 1.027 | 1.472 |
| 16 rs_dio | 8.49 | 0.698 | 1.003 |
| rs_rowdec | 2.92 | 0.292 | 0.291 |
| rs_header (VDD pin) | 0.03 | 0.003 | 0.003 |
| rs_wdref (VDD pin) | 0.01 | 0.001 | 0.001 |
| VDDM (header and array) | 0.87 | 0.173 | 0.001 |
| Sum | 66.55 | 6.889 | 6.424 |

The sum is the 66.55 uA that the power bench prints for the same design, and its write and
read charges are the bench's `write_charge_pc` and `read_charge_pc`.

## Split at tt with the read and write pulses

Run: `make powersplit` on commit 9911875, in which a read's row is open for a pulse of a few hundred picoseconds and a write's row and WEN close at the third tap of the same chain (doc/read_pulse.md), extracted slice and kit cells.

| Blocks | Current (uA) | Write cycle (pC) | Read cycle (pC) |
|---|---|---|---|
| 16 slices | 24.61 | 3.319 | 1.598 |
| rs_ctrl | 13.14 | 1.107 | 1.517 |
| 16 rs_dio | 8.41 | 0.697 | 1.000 |
| rs_rowdec | 2.85 | 0.307 | 0.266 |
| rs_header (VDD pin) | 0.03 | 0.003 | 0.003 |
| rs_wdref (VDD pin) | 0.02 | 0.002 | 0.002 |
| VDDM (header and array) | 0.65 | 0.131 | 0.001 |
| Sum | 49.71 | 5.565 | 4.386 |

The slices' read charge fell from 3.65 to 1.60 pC and their write charge from 4.70 to 3.32 pC, close to the 3.20 pC of the scratch write ended by the chain. rs_ctrl and rs_dio now draw 21.5 uA of the 49.7, and the written line's full swing most of the slices' 3.32 pC, which is what stands between this design and the plan's 43 uA target.

## Notes on the split before the pulses

- The slices draw 63% of the current, and more in a write (4.70 pC) than in a read (3.65 pC).
  The scratch version with the write ended by the SAE chain, in the failure note "Supply current
  over the limit with the extracted slice" (section Open), drew 3.20 pC in the slices per write.
  The difference, 1.5 pC a write or about 7.5 uA at 10 MHz, is the cost of holding the row and
  WEN until CLK falls and starting the precharge only then.
- rs_ctrl draws more in a read (1.47 pC) than in a write (1.03 pC), since only a read fires
  the SAE chain and SAE's buf_8 drives the sense amplifiers of 16 slices.
- rs_dio draws 1.00 pC in a read, when the output latch and Q buffer of every bit switch
  (each read returns the complement of the one before), against 0.70 pC in a write, when the
  data flops take the new word.
- VDDM draws its charge in the write cycle, when the written cells flip, and almost none in a
  read.
