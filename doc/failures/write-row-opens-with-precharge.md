# A write opened its row with the precharge barely off

In a write, rs_ctrl raised PCHB (the precharge off), WEN and WLEN from the same access phase, and WEN was WLEN and the latched WE. The selected word line rose within about 0.2 ns of WEN, when the written line had hardly begun to fall, so until the cell flipped its low node drained the other line as in a read, and the precharge then restored that line on all 16 columns. The margin was so small that the edge of the clock moved the row ahead of the written line. The power bench drove CLK through a buf_2 like every other pin and read 50.004 uA against 50 in the CI run of commit dbb79a0. With CLK through a sky130_fd_sc_hd__clkbuf_4, the kit's clock buffer, the same circuit gave 52.122 uA (write 6.003 pC, read 4.421 pC), and with the address changing on every cycle 53.257 uA (write 6.115 pC, read 4.538 pC) (`signoff sim -j 1 signoff/retsnap.toml power --corner tt` on commit 0846755, which added both decks to the power bench).

## Fix

The row of a write now opens from the second tap of the pulse chain, while WEN opens with the phase. A write's wait, the and2b_1 of the latched WE and the second tap, enters the cut of WLEN through an or2 into the a21o's B1 input together with the fourth tap, which closed the row (now the fifth, below). WEN is the and3_4 of the access hold, the latched WE and PCHB, and the access hold is released at the third tap in a read and at the closing tap in a write by a mux2 on the latched WE. The fourth tap is fed through an and2 with the latched WE, so it (and now the fifth) switches in a write only. In a deck of the power bench at tt with the first of these circuits (the WEN and the fourth tap of the second row of the table below), a write's WLEN rose 3.28 ns after the clock edge against 2.10 ns before, and was high for 0.86 ns against 1.31 ns; the written line was below VDD/2 0.95 ns before the row was at VDD/2, the cell flipped 0.15 ns after it, and the other line fell to 1.59 V against 1.09 V before.

## Attempts

The read has no write gate to pass, and three first cuts each moved it; they were dropped. Least split at SAE from the access bench (`signoff sim -j 1 signoff/retsnap.toml access --corner C`), against 413.7 mV at tt (commit bd9337b on the same machine) and 218 mV at fs_hot (CI run of commit dbb79a0):

| Cut | tt (mV) | fs_hot (mV) |
|---|---|---|
| WLEN an and3b_4 with a row-open or2b as its third input, WEN an and3b_4 of the phase | 398.1 | 158.9 |
| the write's wait as the C1 input of an a211o cut, WEN an and3b_4 of the phase | 544.4 | 320.4 |
| the a21o cut with the or2 on B1, WEN an and3b_4 of the phase, the hold's cut an a21o on the read signal | 501.6 | 274.3 |
| as the last, with WEN an and2_4 of the access hold and the hold's tap a mux2 on the latched WE | 421.6 | 216.9 |

The first put three NMOS in series in the row's opening and the second a slower gate in its close; in the third, the phase and the read signal each drove one more gate. None of the three was probed further.

The last cut still read 51.06 uA at tt: the written line now falls before the row opens (write 5.642 pC), but the new gates drew more in rs_ctrl (1.225 pC a write and 1.630 a read, against 1.107 and 1.517 in the split of commit 9911875), and WEN rose 11 ps after PCHB, so the write drivers pulled against precharge devices that were not yet off. Supply current at tt from `make powersplit` (the row's stimulus, CLK through the clkbuf_4), each a change on the one before it except where said:

| Circuit | Supply current (uA) | Write (pC) | Read (pC) | rs_ctrl write / read (pC) | Slices write / read (pC) |
|---|---|---|---|---|---|
| the last cut above | 51.06 | 5.642 | 4.575 | 1.225 / 1.630 | 3.184 / 1.659 |
| fourth tap through an and2 with the latched WE | 51.50 | 5.792 | 4.509 | 1.239 / 1.569 | 3.324 / 1.654 |
| the last cut, WEN an and3_4 with PCHB (not on the row before) | 50.64 | 5.569 | 4.567 | 1.237 / 1.635 | 3.114 / 1.646 |
| both | 50.43 | 5.583 | 4.507 | 1.253 / 1.574 | 3.112 / 1.648 |

The fourth tap alone saved 0.06 pC a read in rs_ctrl but the slices drew 0.14 pC more a write, which was not looked into; with WEN waiting for PCHB both savings held. That circuit was still 0.43 uA over the 50 uA of supply_current, and the row stands unmet in signoff/pending. Against the split of commit 9911875 (doc/power_split.md, 49.71 uA with CLK through a buf_2), the slices draw 0.83 uA less, rs_ctrl 1.03 uA more, VDDM 0.39 uA more (in the write, when the cells flip) and rs_dio 0.19 uA more. The clock's driver differs between the two, so the split does not say how much of rs_ctrl's rise is the new gates and how much the sharper clock edge.

## The close moved to a fifth tap

In the CI run of commit a965db8, which closed the write's row at the fourth tap, the access bench at ss_cold read row 12 as all ones after writing 0x0000 to it, and access_time failed with 17 wrong reads. A copy of that run's deck with rs_ctrl's nodes saved showed why. The second tap rose 4.09 ns after the edge, the cut of WLEN fell 0.86 ns later through write_wait, the or2 and the a21o, and WLEN took a further 0.6 ns to rise through the inverted input of its and2b_4, while the fourth tap came 1.75 ns after the second and raised the cut again. The first write held its row for 0.57 ns; in the second the cut was low for 0.73 ns and WLEN reached 0.02 V, so the row never opened. A fifth delay cell, in a write only, now closes the row and releases the access hold. Figures of the kept circuit from the CI run of commit e816ffd: power at tt 51.143 uA (write 5.725 pC, read 4.508 pC), the fifth delay cell and the longer row adding 0.14 pC a write; a write's WLEN rises 3.16 ns after the clock edge and is high for 1.35 ns, a read's 2.09 ns and 0.26 ns; access at ss_cold 1.69 ns with a least split of 571 mV and no wrong read, and at the other corners as in the README; the function bench with no error at any corner. The address-changing deck, the write-pulse bench and the screen bench had not ended when the run was stopped.
