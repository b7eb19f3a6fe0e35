# Retsnap

Retsnap is a 16-word by 16-bit single-port 6T SRAM hard macro on SKY130 for the always-on
data buffer of a wearable ECG patch. A PMOS header with a trimmed diode-stack clamp keeps the
data at a low retention voltage in power-down, and a weak-detect test cycle screens out cells
of low read static noise margin with the programmable-ratio technique ("An SRAM Weak Cell
Fault Model and a DFT Technique with a Programmable Detection Threshold", Sections 4 and 5).
The test level of the screen is referenced to a replica column (rs_wdref): the bitline holders
of every column follow a shared gate line, WDG, which ramps down until a weakened replica cell
flips and then freezes, so the level tracks the cell over the corners.

The macro runs from 1.62 to 1.98 V and 0 to 70 C with a clock of up to 50 MHz. Every block is
built from nfet_01v8, pfet_01v8 and sky130_fd_sc_hd cells.

```
 CLK CE WE TM A[3:0]          PD TRIM[2:0]               VDDM
        |                        |                         |
   +----v-----------------+   +--v-------------------------v--+
   | rs_ctrl              |   | rs_header                     |
   | input flops, phases, |<--| PMOS header, diode-stack      |
   | SAE chain, WD timing,| VGOOD clamp from VSS, trim,     |
   | test pulse end, TOK  |   | VVDD-good flag                |
   +--+-----------+----+--+   +---------------+---------------+
      |AL,WLEN,TMR ^    ^ FROZEN  --> RDY, TOK | VVDD
   +--v------------+--+ +-----------------+   |
   | rs_rowdec        | | rs_wdref        |<--+
   | 4-to-16, half    | | replica column, |   |
   +--------+---------+ | ramp, freeze    |   |
            |           +--------+--------+   |
            | WL[15:0]           | WDG        |
        +---v--------------------v------------v--------+
        | 16 x rs_slice: 16 rs_bitcell on BL/BLB,      |
        | rs_precharge, rs_wdsw, rs_writedrv,          |
        | rs_senseamp      (PCHB SAE WEN WD from ctrl) |
        +---^-------------------------------+----------+
            | DIN                           | SAO, SAOB
   D[i] --> rs_dio (flop)           rs_dio (set-reset latch) --> Q[i]
```

## Results

RESULTS

## Setting up

The tools are those of this machine: ngspice 45, xschem, Magic, Netgen, KLayout, the SKY130
kit in `$PDK_ROOT`, and Python 3 with NumPy and pytest. The daily commands are:

    make sim      # the whole macro at typical: march and weak-cell screens (function bench)
    make test     # the measurement code's tests (pytest)
    make layout   # the column slice from layout/rs_slice.tcl, and its LVS netlist

`make sim BENCH=screen CORNER=ss_cold` runs another bench at another corner, and
`make signoff` runs the whole sign-off of both configurations. Runs too long for CI are make
targets whose results are kept in doc/: `make window` (retention window), `make crossings`
(each block's shortest bench at the crossing corners) and `make stepcheck` (macro benches with
every step bound halved).

## Sign-off

The project needs the `signoff` command, which judges every locked row of the specification
over the corners and mismatch from the benches in `benches/` and the configurations in
`signoff/`: `retsnap.toml` (kind models, the whole macro and its blocks) and `rs_slice.toml`
(kind analog, the drawn column slice with DRC, LVS and its access time on the extraction).
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`, the list of rows not met yet and of parts
not built yet, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells with their symbols |
| spice/ | rs_slice, rs_rowdec, rs_ctrl, rs_dio and the top, retsnap |
| layout/ | Magic Tcl script of the column slice and its picture script |
| benches/ | command benches and decks, their deck builder and measurement code |
| signoff/ | configurations, the copies of the locked limits, pending list |
| tests/ | tests of the measurement code; faults/ holds the planted faults |
| doc/ | design review, screen, slice layout, clamp start-up, crossings, retention window, failure notes, CI time |
