# Retsnap

Retsnap is a 16-word by 16-bit single-port 6T SRAM hard macro on SKY130 for the always-on
data buffer of a wearable ECG patch. A PMOS header with a trimmed diode-stack clamp keeps the
data at a low retention voltage in power-down, and a weak-detect test cycle screens out cells
of low read static noise margin with the programmable-ratio technique ("An SRAM Weak Cell
Fault Model and a DFT Technique with a Programmable Detection Threshold", Sections 4 and 5).

The macro runs from 1.62 to 1.98 V and 0 to 70 C with a clock of up to 50 MHz. Every block is
built from nfet_01v8, pfet_01v8 and sky130_fd_sc_hd cells.

```
 CLK CE WE TM A[3:0]          PD TRIM[2:0]               VDDM
        |                        |                         |
   +----v-----------------+   +--v-------------------------v--+
   | rs_ctrl              |   | rs_header                     |
   | input flops, phases, |<--| PMOS header, diode-stack      |
   | SAE chain, WD timing,| VGOOD clamp from VSS, trim,     |
   | RDY synchroniser     |   | VVDD-good flag                |
   +--+-----------+-----+-+   +---------------+---------------+
      |AL,WLEN,TMR ^    +--> RDY              | VVDD
   +--v------------+--+                       |
   | rs_rowdec        |    PCHB SAE WEN WD    |
   | 4-to-16, half    |    (from rs_ctrl)     |
   +--------+---------+          |            |
            | WL[15:0]           v            v
        +---v------------------------------------------+
        | 16 x rs_slice: 16 rs_bitcell on BL/BLB,      |
        | rs_precharge, rs_wdsw, rs_writedrv,          |
        | rs_senseamp                                  |
        +---^-------------------------------+----------+
            | DIN                           | SAO, SAOB
   D[i] --> rs_dio (flop)           rs_dio (set-reset latch) --> Q[i]
```

## Results

Figures from `signoff sim signoff/retsnap.toml BENCH --corner C` on the schematic netlists
(xschem leaf cells, SPICE levels above, estimated wire loads), run on 2026-12-22. No layout
is drawn yet, so nothing here is extracted. The CI run of the same commit reruns every bench
at every corner and its verdict is the one that counts.

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| function errors (march and screens) | 0 | 0 | 0 | 1 | 95 | 1 |
| bridged cell flips at 5/3 | 1 or more | 1 | 1 | 0 | 1 | 0 |
| bridged cell flips at 3/5 | 0 | 0 | 0 | 0 | 0 | 0 |
| nominal cells flipped at 5/3 | 0 | 0 | 0 | 0 | 47 | 0 |
| access, WL to SAO or SAOB (ns) | 5 | 1.24 | 2.13 | 0.75 | 1.84 | 1.53 |
| read SNM, worst of 64 x 4 cells (mV) | 60 | 345 | | | | |
| hold SNM at code 100 (mV) | 120 | 400 | 447 | 245 | 337 | 203 |
| VVDD at code 100 (V) | | 0.928 | 1.024 | 0.665 | 0.922 | 0.697 |
| retention current, code 100 (nA) | 1000 (300 stretch) at ff_hot | 28.7 | 22.0 | 162.6 | 21.0 | 361.8 |
| clamp start-up split (mV) | 20 | 0.006 (ramp did not converge in the CI run) | 0.009 | 113 | 0.064 | 89 |
| wake-up to first correct read (ns) | 300 | 68.4 | 70.4 | 67.5 | 70.0 | 69.1 |
| supply current, 10 MHz R/W (uA) | 50 at tt | 38.3 | | | | |

The function bench at tt took 18 minutes of CPU. The screen meets its rows at tt and ss_cold
only, and the clamp starts up in the wrong state at the hot corners; both stand in
`signoff/pending` with their figures. The hold SNM at sf_cold comes from the butterfly
recomputed with the current measurement code on that run's curves. The retention window
sweep is in doc/retention_window.md (`make window`).

## Setting up

The tools are those of this machine: ngspice 45, xschem, the SKY130 kit in `$PDK_ROOT`, and
Python 3 with NumPy and pytest. Two commands cover the daily work:

    make sim     # the whole macro at typical: march and weak-cell screens (function bench)
    make test    # the measurement code's tests

`make sim BENCH=access CORNER=ss_cold` runs another bench at another corner, and
`make signoff` runs the whole sign-off.

## Sign-off

The project needs the `signoff` command, which judges every locked row of the specification
over the corners and mismatch from the benches in `benches/` and the configuration in
`signoff/retsnap.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of rows
not met yet and of parts not built yet, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells with their symbols |
| spice/ | rs_slice, rs_rowdec, rs_ctrl, rs_dio and the top, retsnap |
| benches/ | command benches, their deck builder and measurement code |
| signoff/ | configuration, the copy of the locked limits, pending list |
| tests/ | tests of the measurement code; faults/ holds the planted faults |
| doc/ | design review, retention window, failure notes, CI time |
