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

In power-down (PD high) the header's clamp holds VVDD at the retention level that TRIM[2:0]
sets. PD may first rise 0.9 ms after VDD and VDDM have reached their level: the clamp's
reference charges only after power-up, and a power-down entered before it has charged leaves
VVDD unheld, so the data written before it can be lost (doc/header_startup.md, Clamp
start-up). After PD falls, two flops clocked by CLK set RDY once VVDD is good (VGOOD), and the
first access is taken at the next rising edge, so the first correct read comes up to three
clock periods after VGOOD, plus the access. The wake-up figures below are at 50 MHz. At 10 MHz
a wake-up whose PD falls just after a rising edge waits three periods of 100 ns and the access,
and so fails the 300 ns limit.

```
 CLK CE WE TM A[3:0]          PD TRIM[2:0]               VDDM
        |                        |                         |
   +----v-----------------+   +--v-------------------------v--+
   | rs_ctrl              |   | rs_header                     |
   | input flops, phases, |<--| PMOS header, diode-stack      |
   | pulse chain, WD time,| VGOOD clamp from VSS, trim,     |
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

Figures from the clean-clone run of `.ci/run` of commit e816ffd on 2026-12-25, which was stopped
when its session ended, before its verdict, over 98 minutes into the sign-off. The runs that had
ended 98 minutes in give the function, access, hold, start-up, detect75 and supply-current rows,
the wake-up row but at sf_cold and the retention rows at tt and ff_hot; every one of them met its
row where the run of dbb79a0 had met it, with the same figure where the table did not change. The other figures (retention at the other corners, the
write crossing, the read SNM and offset statistics and the screen bench's table) are from the
clean-clone run of commit dbb79a0, which had the earlier rs_ctrl. Every macro bench
simulates the column slice and every kit cell from their extraction (capacitance only,
doc/kit_cells.md); our other blocks are schematic netlists (xschem leaf cells, SPICE levels
above). The clock ran at 50 MHz in every
macro bench except power (10 MHz), and test cycles had a clock-high time of 120 ns. The
wake-up takes up to three clock periods after VGOOD plus the access, so its figures hold at
50 MHz; at 10 MHz a wake-up whose PD falls just after a rising edge fails the 300 ns limit. The run
of dbb79a0 ended in SIGNOFF FAIL for `retsnap.toml`, with the rows of `signoff/pending` and
supply_current failing, and SIGNOFF PASS for `rs_slice.toml`. A read opens its row for a pulse of a few hundred
picoseconds, and a write opens its row after its written line is down and holds it for about
1 to 2 ns, from one chain of kit cells in rs_ctrl (doc/read_pulse.md).

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| function errors (march, screens, TOK) | 0 | 0 | 0 | 0 | 0 | 0 |
| bridged cell flips at 5/3 | 1 or more | 1 | 1 | 1 | 1 | 1 |
| bridged cell flips at 3/5 | 0 | 0 | 0 | 0 | 0 | 0 |
| nominal cells flipped at 5/3 | 0 | 0 | 0 | 0 | 0 | 0 |
| VVDD sag in a test pulse (mV) | 50 | 26.3 | 16.8 | 40.9 | 14.4 | 26.8 |
| bitline or WDG above VDD, function bench (mV) | 100 | 414 | 324 | 512 | 350 | 343 |
| access, WL to SAO or SAOB (ns) | 5 | 0.97 | 1.69 | 0.71 | 1.51 | 1.14 |
| least bitline split at SAE (mV) | 100 or more | 418 | 571 | 428 | 705 | 218 |
| largest bitline split at SAE (mV) | 500 at ff_hot | 443 | 574 | 444 | 729 | 226 |
| written cell's crossing, share of the write pulse, 5 mismatch samples | 0.5 at sf_cold | | | | 0.223 | |
| read SNM, worst of 64 x 4 cells, worst corner (mV) | 60 | 281.9 at sf_cold | | | | |
| sense amplifier offset sigma, 64 samples, worst corner (mV) | 15 | 12.53 at fs_hot | | | | |
| hold SNM at code 100 (mV) | 120 | 397 | 445 | 241 | 336 | 199 |
| VVDD at code 100 (V) | | 0.922 | 1.019 | 0.658 | 0.917 | 0.689 |
| retention current of array, replica column and header, code 100 (nA) | 1000 (300 stretch) at ff_hot | 29.6 | 22.5 | 198.8 | 21.5 | 445.9 |
| of which rs_wdref's VDD (nA) | | 0.38 | 0.31 | 4.77 | 0.33 | 1.99 |
| clamp start-up split (mV) | 20 | 0.010 | 0.009 | 0.000 | 0.045 | 0.000 |
| wake-up to first correct read (ns) | 300 | 68.7 | 70.9 | 67.8 | 70.6 | 69.7 |
| supply current, 10 MHz R/W, CLK through a clkbuf_4 (uA) | 50 at tt | 51.143 (unmet) | | | | |
| stretch: bridged cell at 75% flagged | 1 or more | 1 | 0 | 0 | 0 | 0 |
| stretch: nominal flips in the 75% screen | 0 | 0 | 0 | 0 | 0 | 0 |

| Screen bench row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| frozen level in the window (%) | 40 to 90 | 43.8 | 60.9 | 78.1 | 52.1 | 50.1 |
| replica against array level (mV) | 2 | 1.68 | 1.37 | 3.04 | 1.00 | 3.94 |
| overshoot after FROZEN (mV) | 3 | 2.40 | 0.01 | 0.01 | 0.02 | 2.10 |
| TOK, long and short clock-high time | 1, 0 | 1, 0 | 1, 0 | 1, 0 | 1, 0 | 1, 0 |
| bridged cell flips at 3/5 (column) | 0 | 0 | 0 | 0 | 0 | 0 |
| bitline or WDG above VDD (mV) | 100 | 432 | 342 | 534 | 376 | 358 |

The retention current counts VDDM, the header's own VDD and rs_wdref's VDD, since the replica
column's cells sit on VVDD with the array. The supply current is the power bench's row
stimulus at 10 MHz and tt (writes of 0x5555 and 0xAAAA to row 5, each followed by a read), with
CLK through the kit's sky130_fd_sc_hd__clkbuf_4 and every other pin through a buf_2: 51.143 uA,
5.725 pC in a write cycle and 4.508 pC in a read cycle, over its 50 uA limit (signoff/pending).
The deck with the address changing on every cycle had not ended when the run was stopped; on the circuit of commit d50cff0, whose write row closed one delay cell earlier, it read 51.754 uA. Its split by block group is in
doc/power_split.md. The planted SAE
fault gave 32 wrong reads and a failing access time at every corner.

The screen rows of the project's own come from the `screen` bench on one extracted slice, a
schematic nominal column standing in for the other fourteen, the replica and the header with
the whole test current. The replica sits 3.04 and 3.94 mV from the array column at ff_hot and
fs_hot (2 mV allowed), and its flip level has a mismatch sigma of 7.27 mV at tt (2 mV
allowed). At the start of a test cycle WDG's fast rise still lifts the bitline pairs, the
replica's most, 0.34 to 0.53 V above VDD, although the precharge is now held on while WDG
rises (VDD + 0.1 V allowed). The largest split at SAE is 553 mV at ss with 1.98 V, a crossing
corner, over the plan's 500 mV. The 75% stretch screen flags the bridged cell at tt only. The
run of e816ffd had not finished after 98 minutes of sign-off on 8 cores at 2.0 GHz, and the
run of dbb79a0 took about 127 minutes of wall time and about 595 CPU minutes by its run folders'
times, over its 150-minute aim and over the 120 minutes of a CI run
(doc/ci_time.md). These stand in `signoff/pending` or are
reported as they stand, with their causes in doc/screen.md, doc/read_pulse.md and
doc/ci_time.md.

The drawn slice (`signoff/rs_slice.toml`) is DRC clean and matches its schematic, and its
access time on the extraction alone, with the word-line pulse and SAE from copies of rs_ctrl's
taps, is 0.88 ns at tt, 1.53 at ss_cold, 0.63 at ff_hot, 1.37 at sf_cold and 1.05 at fs_hot
(CI run of dbb79a0; doc/slice_layout.md gives the layout). CPU time per bench is in
doc/ci_time.md.

## Setting up

The tools are those of this machine: ngspice 45, xschem, Magic, Netgen, KLayout, the SKY130
kit in `$PDK_ROOT`, and Python 3 with NumPy and pytest. The daily commands are:

    make sim      # the whole macro at typical: march and weak-cell screens (function bench)
    make test     # the measurement code's tests (pytest)
    make layout   # the column slice from layout/rs_slice.tcl, and its LVS netlist

`make sim BENCH=screen CORNER=ss_cold` runs another bench at another corner, and
`make signoff` runs the whole sign-off of both configurations. Runs too long for CI are make
targets whose results are kept in doc/: `make window` (retention window), `make crossings`
(each block's shortest bench at the crossing corners), `make stepcheck` (macro benches with
every step bound halved, doc/step_check.md), `make mismatch` (the screens on the whole macro with
mismatch, doc/screen.md) and `make powersplit` (the power bench's supply current by block group,
in "Supply current by block group").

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
| doc/ | design review, read and write pulses, supply current by block group, screen, slice layout, kit cells, clamp start-up, crossings, retention window, failure notes, CI time |
