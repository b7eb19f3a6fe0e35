# Supply current over the limit with the extracted slice

With the schematic slice and its estimated 12 fF of wire on each bitline, the power bench drew 45.5 uA at tt (CI run of commit 8773a02). The first extracted slice put 69.8 fF of wiring on BL and 69.2 fF on BLB, and the macro with it drew 71.8 uA. After the bitlines were redrawn on metal3 alone (43.3 and 42.7 fF), the macro drew 63.0 uA (`signoff sim signoff/retsnap.toml power --corner tt` on the extracted slice, before the step-bound tables were taken again), and 60.4 uA in the CI run of commit c468a83, against the 50 uA limit. The two runs differ in where the step-bound corners fall around each read and in the o21a that now holds the end of the test pulse, which switches with clock_late in every cycle and can only add current. The 4% between them was not traced further, and the step check of the power bench is what tests it. The row stands in signoff/pending.

## Where the current goes

A scratch copy of the top subcircuit gave each group of blocks its own VDD source, and the power bench ran on it at tt with the schematic slice:

| Blocks | Current (uA) |
|---|---|
| 16 slices (precharge, switches, write driver, sense amplifier) | 29.8 |
| rs_ctrl | 7.3 |
| 16 rs_dio | 4.8 |
| rs_rowdec | 2.6 |
| VDDM (header and array) | 1.0 |
| Sum | 45.5 |

Most of the slices' charge flows when the precharge restores the bitlines after the access phase: 2.12 pC after a read and 1.87 pC after a write, over the 16 columns. A read discharges the low bitline by about 1.7 V before the row closes, because the cell discharges its bitline at about 1.7 V/ns at tt and the word line needs a few hundred picoseconds to fall after SAE. A write swings one line fully.

A write cycle also draws 0.77 pC between 6 and 50 ns after the clock edge, while the row and WEN stay on: 50 to 140 uA over the 16 columns at first, and about 40 uA from 20 ns on. The sense amplifier's isolation PMOS pass the bitline that the write driver holds at 0 V to the latch node only down to about 0.7 V, which leaves the 0.42 um inner inverter on that node at mid-rail for the rest of the access phase. This is 3.9 uA of the average at 10 MHz on the schematic.

## Tried

- Bitlines redrawn on metal3 only, minimum width below the top follower row: 71.8 to 63.0 uA.
- SAE one clkdlybuf4s50 after WLEN instead of three (scratch copy, not kept): 61.7 uA. The low bitline is nearly discharged before the row closes in either case, so an earlier SAE saves little, and it brings SAE close to the planted SAE fault's timing.
- Write ended by the SAE chain's last stage, chain3. In a write cycle chain3 set an o21a latch, which drops normal, so the row and WEN close about 1.2 ns after WLEN as a read's row does at SAE. The same latch releases PCHB once the replica row is down, because with WEN off the low bitline would float near 0 V and hold the sense amplifier's node at mid-rail until the precharge. The latch clears when clock_late falls, and test cycles are unchanged. At tt the row was open from 2.2 to 3.6 ns after the clock edge and PCHB fell at 4.5 ns instead of 53 ns. The power bench went from 60.4 to 53.0 uA at tt on the extracted slice (`signoff sim -j 1 signoff/retsnap.toml power --corner tt`, before and after the change). The latch's input on chain3 slowed that stage, and the access bench at ss_cold gave 2.75 ns against 2.50 ns before, with WL to SAE 0.2 ns longer, so it was not kept.
- Write ended by a copy of the SAE chain started by WEN (not yet in rs_ctrl, held back until the function bench has run on it at every corner). The same latch, with three clkdlybuf4s50 of its own, leaves the SAE chain unloaded. The power bench gave 53.2 uA at tt, and the access bench 2.56 ns at ss_cold with a smallest split of 1459 mV at SAE (same commands, extracted slice).
- Row closed ahead of SAE in a read (scratch copy, not kept). A second latch on the first stage of the SAE chain cut WLEN, so the row was open for 0.7 ns at tt and the low bitline stopped at 0.43 V. A copy of the power bench's deck gave 50.9 uA at tt. The short WLEN pulse reached the last chain stage as a 0.5 ns pulse and SAE rose 0.25 ns later, and the read then ends before SAE, against the plan, so it was not kept.

The runs of the write change on chain3 saved more nodes in a copy of the power bench's deck, same stimulus and corner, extracted slice. Charge drawn from VDD and VDDM per cycle:

| Cycle | Before (pC) | Write ended by the chain (pC) |
|---|---|---|
| Write | 6.40 | 4.87 |
| Read | 5.69 | 5.70 |

In a read the cell takes the low bitline from 1.8 V to 0.14 V in about 1 ns at tt, before SAE starts to rise, and the line is at 0.07 V at SAE's 50% point. Closing the row sooner after SAE would therefore save almost nothing.

The same deck at sf_cold (1.62 V, 0 C), the weakest write, had the row open from 2.85 to 5.36 ns after the clock edge, and the written cells of columns 0 and 15 crossed over at 3.06 ns. With the copy of the chain the row was open from 2.84 to 5.68 ns and the cells crossed over at the same time.

The function bench passed at sf_cold and tt with the write ended on chain3: no errors, the bridged cell flagged at 5/3 and passed at 3/5, and no nominal cell flipped (`signoff sim -j 1 signoff/retsnap.toml function --corner sf_cold`, and the same at tt, extracted slice). With the copy of the chain the function bench has not been run to the end, because its run at sf_cold was stopped when the machine ran out of memory.

## Open

With the write ended by the copy of the chain, the power bench would be 3.2 uA over the limit, or 0.64 pC in each pair of cycles. A copy of the top subcircuit with one VDD source for each group of blocks split the 52.9 uA of the version on chain3 as follows (tt, extracted slice):

| Blocks | Current (uA) | Write cycle (pC) | Read cycle (pC) |
|---|---|---|---|
| 16 slices | 33.9 | 3.20 | 3.60 |
| rs_ctrl | 10.1 | 0.82 | 1.20 |
| 16 rs_dio | 5.3 | 0.43 | 0.63 |
| rs_rowdec | 2.7 | 0.26 | 0.27 |
| VDDM (header and array) | 0.8 | 0.16 | 0.00 |

- The function bench with the write ended by the copy of the chain, at every corner, before it goes into rs_ctrl. Until then the design draws 60.4 uA.
- The read swings the low bitline fully, and the slices draw 3.60 pC in a read cycle, 225 fC a column. The smallest split at SAE is 1459 mV at ss_cold against the 100 mV that the sense amplifier needs. A row closed on a replica bitline instead of the fixed chain would stop the swing near that split at every corner. It changes how a read ends, so the plan needs review first.
- The high bitline falls by 0.19 V in a read and by 0.25 V in a write while the other line swings, and in a write it starts before the row is on. That fits about 10% coupling between BL and BLB in the extracted slice, and restoring it costs about a tenth of each access's bitline charge.
- The followers' drains (60 um on each line) and the bitline wiring are still above the 40 fF budget of the whole line, and a full-swing bitline at that capacitance costs most of the limit on its own.
- rs_ctrl draws 10.1 uA with the extracted slice. PCHB, SAE and WEN drive gate lines in every slice, whose wiring the extraction added, but the current inside rs_ctrl was not split further.
- Gating the sense amplifier's inner inverters with SAE now saves little, since in a write their input leaves mid-rail when the precharge starts, about 2.7 ns after WLEN at tt.

## With the read and write pulses

The read and write pulses of the plan went into rs_ctrl (doc/read_pulse.md). A read now opens its row for 0.19 to 0.52 ns and swings the low line by 0.22 to 0.72 V over the corners, and a write ends at the chain's third tap, with the precharge started once the row is down. The power bench gave 49.7 uA at tt (`signoff sim -j 1 signoff/retsnap.toml power --corner tt`, extracted slice and kit cells, on the circuit of commit 9911875, and 49.71 uA in the CI run of that commit), against 66.55 uA before, with 5.57 pC drawn in a write cycle and 4.39 pC in a read cycle (6.89 and 6.42 pC before). The row is met by 0.3 uA. The plan's design target of 43 uA is not reached: the written line still swings fully, and rs_ctrl and rs_dio draw about 22 uA between them, which the plan leaves to clock gating of both.
