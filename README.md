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

RESULTS_TABLE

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
