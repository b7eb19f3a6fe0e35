# Clamp start-up and sense amplifier offset

## Clamp start-up

In power-down rs_header holds VVDD with a 200/1 nfet follower (MF) from VDDM. Its gate, ref, sits on a stack of three diode-connected nfets fed with about 9 nA from a beta multiplier, and each trim bit switches a wider diode across one stack device. The multiplier's resistor is a chain of triode nfets gated by VDD, and MST pulls pb down while ref is low so that the core cannot rest at zero current. MCR holds ref through the entry to power-down, and it also slows the first charge of ref after power-up to between 0.17 and 0.35 ms.

The trim switches are static gates with no state of their own. The code on TRIM[2:0] therefore sets the stack whatever the order of the supplies and the pins.

The startup bench ramps every supply and pin from 0 V in 10 us with PD high and no operating point, runs to 3 ms, and compares the settled VVDD with the level reached on entry from active. A breakpoint every 100 ns through the ramp and for as long again after it keeps the bias chain's nodes within Newton's reach, and the bench uses trapezoidal steps. It also prints how many cells end with q and qb less than 0.1 V apart (undecided_cells).

| Corner | VVDD from power-up (V) | VVDD on entry (V) | Split (mV) | Undecided cells | Row (20 mV) |
|---|---|---|---|---|---|
| tt | 0.92848 | 0.92847 | 0.0036 | 0 | met |
| ss_cold | 1.0243 | 1.0243 | 0.0038 | 0 | met |
| ff_hot | 0.55145 | 0.66462 | 113.2 | 256 | missed |
| sf_cold | 0.92252 | 0.92246 | 0.065 | 0 | met |
| fs_hot | 0.60795 | 0.69679 | 88.8 | 256 | missed |

Figures are from `signoff sim signoff/retsnap.toml startup --corner C` on the schematic netlists.

At the hot corners the header itself starts correctly. Its nodes and trim gates in the power-up run match the code-100 operating point within 1 mV. The split comes from the array, whose cells start discharged and exactly symmetric in a deck without mismatch and stay at their metastable point (q = qb = 0.335 V at ff_hot). They then draw 3.5 uA in place of 131 nA, and the follower drops by the extra gate-source voltage that this current needs. A rerun of the first 0.3 ms at ff_hot with a 100 ns largest step let every cell decide and reached 0.6625 V at 131 nA, against 0.6646 V on entry. On silicon the cells decide by their mismatch within the ramp. A bench that reaches the same result within the CPU budget is still open.

## Sense amplifier offset

The sa_offset deck holds one rs_senseamp on two 40 fF bitlines, each fed from its source through 20 kohm, 50 mV below VDD. SAE comes from a sky130_fd_sc_hd__buf_2 with a 100 ps input edge, and SAO and SAOB drive the NAND2 set-reset latch of rs_dio. Each trial sets the split, fires SAE and reads which output has fallen 1.4 ns later, with the step held to 5 ps. Two trials check that ±150 mV resolve their own way, and twelve halvings then leave the offset within 0.07 mV. A run whose ends resolve the wrong way prints 999 mV.

| Corner | Offset sigma (mV) | Lowest (mV) | Highest (mV) | Row (15 mV) |
|---|---|---|---|---|
| tt | 12.29 | -23.2 | 29.8 | met |
| ss_cold | 11.82 | -22.4 | 28.5 | met |
| ff_hot | 12.34 | -22.4 | 30.3 | met |
| sf_cold | 11.60 | -22.1 | 27.7 | met |
| fs_hot | 12.52 | -23.7 | 30.8 | met |

Figures are from `signoff sim signoff/retsnap.toml sa_offset --corner C`, 64 fixed-seed samples at each corner, on the schematic. With the smallest split of 100 mV held by access_bl_split, a sigma of 15 mV or less keeps that split at 6 sigma of offset or more.
