# Clamp start-up and sense amplifier offset

## Clamp start-up

In power-down rs_header holds VVDD with a 200/1 nfet follower (MF) from VDDM. Its gate, ref, sits on a stack of three diode-connected nfets fed with about 9 nA from a beta multiplier, and each trim bit switches a wider diode across one stack device. The multiplier's resistor is a chain of triode nfets gated by VDD, and MST pulls pb down while ref is low so that the core cannot rest at zero current. MCR holds ref through the entry to power-down, and it also slows the first charge of ref after power-up to between 0.17 and 0.35 ms.

PD may first rise 0.9 ms after VDD and VDDM have reached their level. In the startup bench, whose supplies ramp from 0 V in 10 us with PD high, VVDD comes within 5 mV of its settled level, once the reference has charged, 0.32 ms after the ramp starts at ff_hot, 0.49 ms at fs_hot, 0.51 ms at tt, 0.80 ms at ss_cold and 0.88 ms at sf_cold (the bench's power-up waveform in the CI run of commit dbb79a0). A power-down entered earlier leaves VVDD unheld. No bench raises PD from active at that time.

The trim switches are static gates with no state of their own. The code on TRIM[2:0] therefore sets the stack whatever the order of the supplies and the pins.

The startup bench ramps every supply and pin from 0 V in 10 us with PD high and no operating point, runs to 3 ms, and compares the settled VVDD with the level reached on entry from active. Both halves switch on the kit's mismatch with the seed of signoff's header, and the deck keeps one instance order, so both draw the same devices. Each half prints the threshold shift of four devices (one in the header, three in the array), and the bench stops when they differ.

On silicon the cells take their states by mismatch as VVDD climbs. VVDD rises to about 0.2 V during the ramp and reaches its level only after the clamp's reference has charged, within 0.4 ms at the hot corners. The bench therefore bounds the step to 10 ns through the ramp and for as long again after it, then to 250 ns up to 0.5 ms (about the longest steps that the earlier grid of breakpoints every 20 ns and 500 ns allowed), and uses trapezoidal steps. The bound is the sine-driven one of the macro benches, and the run fails if a step in either span is longer. The entry half stores the words that the power-up left, so both halves hold the same devices in the same states. It takes its operating point from the header's own point and those words, with `.option itl1=1000`, and checks it with a 100 us transient. Each half counts the cells whose nodes end less than 0.1 V apart (undecided_cells, entry_undecided_cells). A run with an undecided cell, or with VVDD still moving by more than 1 mV/ms at the end of either half, prints a split of 1000 mV.

| Corner | VVDD from power-up (V) | VVDD on entry (V) | Split (mV) | Undecided cells, power-up and entry | Run time, power-up and entry (min) | Row (20 mV) |
|---|---|---|---|---|---|---|
| tt | 0.94039 | 0.94039 | 0.0048 | 0 and 0 | 4.9 and 1.0 | met |
| ss_cold | 1.03329 | 1.03326 | 0.027 | 0 and 0 | 4.8 and 1.5 | met |
| ff_hot | 0.67642 | 0.67642 | 0.00001 | 0 and 0 | 4.8 and 1.7 | met |
| sf_cold | 0.93622 | 0.93616 | 0.057 | 0 and 0 | 5.9 and 1.0 | met |
| fs_hot | 0.70568 | 0.70568 | 0.00005 | 0 and 0 | 4.7 and 1.8 | met |

Figures are from `signoff sim signoff/retsnap.toml startup --corner C` on the schematic netlists, with the kit's mismatch at seed 1. Run times are wall-clock times of the single-threaded ngspice runs. The levels differ from those of the hold and retention benches, which run without mismatch (0.928 V at tt, for example).

The stored pattern matters once mismatch is on, because a cell leaks differently in its two states. A hand run of the entry half at ff_hot with the bench's fixed pattern (pattern_word) and the same draw settled at 0.6707 V, against 0.6764 V with the words left by the power-up. The clamp_startup row compares the start-up of the clamp, so both halves hold the same words.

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
