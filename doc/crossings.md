# Crossings

The locked corners pair slow devices with low supply and cold, and fast devices with high
supply and hot. The specification's ranges also allow the crossings, so each block's shortest
bench is run once, outside CI, at two more corners defined in
`benches/crossings/corners.toml`:

| Corner | Devices | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_high | ss | 1.98 | 0 | low |
| ff_hot_low | ff | 1.62 | 70 | high |

`make crossings` runs them (`benches/crossings/run.sh`, one run folder a run) and prints the
table below. The macro holds no kit resistor or capacitor of its own, so the passives' extreme
moves only the kit cells' models, which include them.

## Results

Runs of 2026-12-23 by `make crossings`. The snm and sa_offset rows are on the schematic cells,
and slice_access on the extracted slice of commit 6dea03e (`benches/crossings/slice_crossings.toml`).

| Block | Bench | Corner | Row | Figure | Limit |
|---|---|---|---|---|---|
| rs_bitcell | snm | ss_cold_high | read_snm, worst of 64 x 4 cells | 391.8 mV | 60 mV or more |
| rs_bitcell | snm | ff_hot_low | read_snm, worst of 64 x 4 cells | 294.0 mV | 60 mV or more |
| rs_senseamp | sa_offset | ss_cold_high | sa_offset_sigma, 64 samples | 12.30 mV | 15 mV or less |
| rs_senseamp | sa_offset | ff_hot_low | sa_offset_sigma, 64 samples | 12.31 mV | 15 mV or less |
| rs_slice | slice_access | ss_cold_high | slice_access_time | 1.93 ns | 5 ns or less |
| rs_slice | slice_access | ff_hot_low | slice_access_time | 2.07 ns | 5 ns or less |

Not run yet at the crossings: hold, retention and startup (rs_header), access (the read path)
and screen (rs_wdsw, rs_wdref and the test pulse of rs_ctrl). They stand in signoff/pending
under crossings.
