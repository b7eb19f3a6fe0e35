# Read and write pulses

A read opens its row for a short pulse and a write for a longer one, both set by one chain of kit cells in rs_ctrl that starts with the access phase (`normal`). The chain is buf_2 and four clkdlybuf4s50, the last two in a write only, and its taps stay high to the end of the phase.

| Tap | Cell after the phase | Read | Write |
|---|---|---|---|
| (the phase) | | opens WLEN (B input of the and2b_4) | opens WEN (and3_4 of the access hold, the latched WE and PCHB) |
| pulse1, with the read signal | buf_2 | cuts WLEN (A1 and A2 of the a21o into the and2b_4's inverted input) | |
| pulse2 | clkdlybuf4s50 | SAE (buf_2, and2 with the read signal, buf_8) | opens WLEN: the write's wait (and2b_1 of the latched WE and this tap) falls, and with it the or2 into the a21o's B1 |
| pulse3 | clkdlybuf4s50 | releases the access hold (mux2 on the latched WE into an and2b_1) | runs on to the fourth tap through an and2 with the latched WE |
| pulse4 | clkdlybuf4s50, in a write only | | |
| pulse5 | clkdlybuf4s50, in a write only | | cuts WLEN through the or2, and releases the access hold, which closes WEN |

A write's driver thus pulls its line down before the row opens, so the cell opens onto a line that is already low and the other line is drained only while the cell flips. WEN waits for PCHB, so the write drivers never pull against a precharge that is still on. The row's opening passes four gates after the second tap, the last of them the slow inverted input of WLEN's and2b_4, and takes about a delay cell; a close at the fourth tap left a row of 0.57 ns at ss_cold, or none (doc/failures/write-row-opens-with-precharge.md). In the power bench at tt (CLK through a clkbuf_4, CI run of commit e816ffd) a write's WLEN rises 3.16 ns after the edge, 1.07 ns later than a read's at 2.09 ns, and is high for 1.35 ns; a read's is high for 0.26 ns. PCHB, which keeps the precharge off, stays high while the access hold is set, while WLREP shows a row open, from two delay cells after WD rises to two after it falls, and while PD is set. The read's row pulse is a few hundred picoseconds, so WLEN is an and2b_4 and the high predecode of rs_rowdec is a32o_2. On 1x gates the pulse was lost at ff_hot (doc/failures/read-pulse-lost-in-decoder.md). The phase, pulse1 and the read signal carry no gate that a read does not need, since each gate added on them moved the read's split (doc/failures/write-row-opens-with-precharge.md).

## Timing at each corner

Scratch copies of the access bench's deck at each corner, with the rs_ctrl of commit 9911875 and a 20 ps step over every access (the deck builder of `benches/access.py`, extracted slice and extracted kit cells). Times are from the clock's rising edge at VDD/2, except where a level is given.

| Corner | Read row open (ns) | Row width (ps) | Row below 0.2 V to SAE at 0.2 V (ps) | Split at SAE (mV) | WL to SAO (ns) |
|---|---|---|---|---|---|
| tt | 2.38 to 2.66 | 270 to 283 | 143 | 424 to 445 | 0.95 |
| ss_cold | 3.41 to 3.93 | 512 to 520 | 281 | 570 to 572 | 1.65 |
| ff_hot | 1.75 to 1.95 | 194 to 200 | 85 | 421 to 436 | 0.69 |
| sf_cold | 3.36 to 3.81 | 440 to 449 | 270 | 710 to 718 | 1.47 |
| fs_hot | 2.95 to 3.23 | 273 to 276 | 218 | 223 to 224 | 1.11 |

SAE reaches VDD/2 0.29 to 0.62 ns after the row is below 0.2 V. In every cycle PCHB rises 0.09 to 0.21 ns before the row opens, and in a read it falls 0.5 to 1.4 ns after SAE. A read passes the same gates in the present rs_ctrl, where the row of a write opens later (above); with it the access bench gave least splits of 418.3 mV at tt, 427.7 mV at ff_hot and 217.7 mV at fs_hot in the CI run of commit e816ffd, against 414, 416 and 218 mV in the CI run of commit dbb79a0. On the gates that set a read's row, the present rs_ctrl differs only in that WLEN no longer drives WEN's gate and the second tap drives one more gate; which of the two moved the split by up to 12 mV was not looked into. The write-pulse bench (`write_pulse`) takes a write with the kit's mismatch on one column at sf_cold.

## The spread of the split

The split at SAE runs from 223 mV at fs_hot to 718 mV at sf_cold in the decks above, 3.2 times, although the plan expected sf_cold to be the corner of least split. The row pulse set by kit cells is 1.6 times longer at sf_cold than at fs_hot, and the cell's read current, which takes the low line down at about 1.6 V/ns at sf_cold and 0.8 V/ns at fs_hot, is twice as large there, so both move the split the same way. The plan's window of 130 to 500 mV is 3.85 times wide. The fastest corner, ff_hot, splits 436 mV at most, under 500. At ss with 1.98 V and 0 C, a crossing corner, the access bench gave 537 to 553 mV with the read path of commit 9911875, and was not run again on the present rs_ctrl (`signoff sim benches/crossings/crossings.toml access --corner ss_cold_high`, with the SAE buffer and the hold still on a fourth tap, which do not touch a read's row).

Besides the kept cut, four others were tried (`signoff sim signoff/retsnap.toml access --corner C` at each corner and the crossing command above, extracted slice):

| Cut of WLEN | Least split (fs_hot, mV) | ff_hot (mV) | sf_cold (mV) | ss at 1.98 V (mV) |
|---|---|---|---|---|
| a21o of the buf_2 tap and the read signal, kept | 218 | 434 | 712 | 556 |
| a21o of the buf_2 tap and the inverse of WE | 120 | 328 | 601 | 462 |
| or2 of a NOR of the phase and WE | 79 at most, reads wrong | 294 | 712 | 460 |
| kept cut, read signal on and2b_2 | 254 | | | 571 |
| kept cut, WLEN on and2b_2 | 225 | | | 603 |

The second cut meets 500 mV at ss with 1.98 V but leaves 120 mV at fs_hot, under the 130 mV that 100 mV and six sigma of the amplifier's offset need with margin, so the first was kept and the crossing corner stands in signoff/pending. A pulse that tracks the cell's read current, such as a replica bitline, would narrow the spread, and it would change how a read ends, so the plan needs a review first.

## Write pulse with mismatch

The `write_pulse` bench drives one extracted column from rs_ctrl, rs_rowdec and one rs_dio, with the other fifteen columns' load on the shared lines measured on one column, and writes a 1 over a 0 and a 0 over a 1 in row 15, the row farthest from the write driver. Over five fixed-seed mismatch samples at sf_cold, 1.62 V (`signoff sim -j 1 signoff/retsnap.toml write_pulse --corner sf_cold` on the circuit of commit 9911875, and the same figures in the CI run of that commit), the row was open for 1.93 to 2.03 ns and the cell crossed over 0.42 to 0.44 ns after its word line rose, 0.21 to 0.22 of the pulse, against the plan's half. No write failed.

## Whole macro

The function bench ran at all five corners on the working tree of the change (the circuit of commit 9911875), one run a corner side by side (`signoff sim -j 1 signoff/retsnap.toml function --corner C`, extracted slice and kit cells): no errors in 86 checks, the bridged cell flagged at 5/3 and kept at 3/5, and no nominal cell flipped, at every corner. The planted SAE fault (tests/faults/sae_taps_wlen.patch, applied to a copy) gave 32 wrong reads and an access time of 1000 ns at tt and at ff_hot, because SAE rose before its word line, and in the CI run of 9911875 it failed access_time at every corner with 32 or 33 wrong reads. With every step bound halved (`RETSNAP_STEP=0.5`) the access bench at sf_cold gave 1.468 ns and a split of 696 to 698 mV on commit 9911875's circuit, against 1.466 ns and 696 to 699 mV with the normal bound in the CI run of that commit. The function and power benches and the other corners of the step check were not run with halved bounds.
