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

| rs_bitcell, rs_header | hold | ss_cold_high | hold_snm_retention | 458.9 mV | 120 mV or more |
| rs_bitcell, rs_header | hold | ff_hot_low | hold_snm_retention | 220.7 mV | 120 mV or more |
| rs_header | retention | ss_cold_high | retention_current, code 100 | 30.6 nA | 1000 nA (300 stretch) |
| rs_header | retention | ff_hot_low | retention_current, code 100 | 179.1 nA | 1000 nA (300 stretch) |
| rs_header | retention | ss_cold_high / ff_hot_low | trim step, trim range | 20.7, 163.9 / 25.2, 197.7 mV | 15, 150 mV or more |
| rs_header | startup | ss_cold_high | clamp_startup | 0.009 mV | 20 mV or less |
| rs_header | startup | ff_hot_low | clamp_startup | 0.0004 mV | 20 mV or less |
| read path | access | ss_cold_high | access_time | 1.43 ns | 5 ns or less |
| read path | access | ff_hot_low | access_time | 1.57 ns | 5 ns or less |
| screen | screen | ss_cold_high | every screen row | all met (level at 41.0%, replica gap 1.34 mV) | |
| screen | screen | ff_hot_low | screen_replica_gap | 2.54 mV (missed) | 2 mV or less |

The hold, retention, startup, access and screen rows are from runs on commit c468a83 with the extracted slice. At ff_hot_low the replica sits 2.54 mV from the array column, the same miss as at ff_hot and fs_hot, and every other screen row is met there. No block stopped working at a crossing.
