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

## Open

- End a write a fixed delay after WLEN, as a read ends at SAE, so that the row, WEN and the sense amplifier's mid-rail node last one or two nanoseconds instead of the whole access phase.
- Gate the sense amplifier's inner inverters with SAE (NAND2 in place of the inverters), which removes the mid-rail path in any cycle.
- The followers' drains (60 um on each line) and the bitline wiring are still above the 40 fF budget of the whole line, and a full-swing bitline at that capacitance costs most of the limit on its own.
