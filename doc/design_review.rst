Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who saw only the
requirements and the plan, and a second reading of the plan and the specification added
cases S1 to S6. Each of S1 to S6 held for the plan as written. Every case below was worked by hand in the review. The last column names the
bench, row, test or recorded run that covers it now. A row of the lock is named by its row
name, and a row of the project's own configuration (``signoff/retsnap.toml``) likewise.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In a test cycle WD rose a few gate delays after the eight word lines and fell before
       them, so five cells pulled an unlinked bitline to ground and overwrote the minority cells.
     - serious
     - WD rises with PCHB at the rising edge, TMR follows WD through a kit-cell delay, the word
       lines close first, WD falls once WLREP is below 0.2 V, PCHB falls after WD.
     - ``function`` bench prints the three edge gaps and the lowest unlinked bitline; rows
       test_gap_wd_to_wl, test_gap_wl_to_wd, test_gap_wd_to_pchb (0 or more) and
       detect_spares_nominal at every corner.
   * - R2
     - About 128 cells conduct from VVDD into the linked pairs during the pulse, milliamps of
       DC, and a header sized for wake-up alone sagged VVDD by hundreds of mV.
     - serious
     - Header sized for the test current with a 50 mV sag budget and an off-current budget at
       ff_hot, code 000. RDY is a flag cleared only by PD.
     - ``function`` bench prints the lowest VVDD of each pulse; row test_vvdd_sag (50 mV),
       7.6 to 15.4 mV on the schematic. ``retention`` bench prints VVDD at every code.
   * - R3
     - VVDD settles over milliseconds at cold corners, so short power-downs measured an
       unsettled level.
     - serious
     - Power-down benches start from a DC operating point at PD = 1 with the stored pattern set
       by .nodeset, and fail when VVDD moves more than 1 mV/ms at the end.
     - ``hold``, ``retention`` and ``startup`` benches print the end slope and fail an unsettled
       level; ``wakeup`` fails a level that moved before release.
   * - R4
     - A clamp referred to VDDM passed the supply range into VVDD, which set hold at fs_hot
       against retention current at ff_hot.
     - serious
     - The clamp takes its level from VSS. The retention window is measured first.
     - ``make window`` (recorded in doc/retention_window.md); ``hold`` bench prints VVDD beside
       hold_snm_retention at every corner.
   * - R5
     - A screen threshold of 65 to 85% of nominal read SNM flags ordinary mismatch cells.
     - serious
     - Cell sized for a read SNM sigma of 5% of nominal or less; threshold held 5 points above
       50% and 5 points below the worst-of-256 fraction.
     - ``snm`` bench prints the worst-to-nominal fraction (read_snm, 64 samples); ``detect75``
       shows where the 75% screen stands.
   * - R6
     - Q was latched on the SAE edge that resets the sense amplifier.
     - serious
     - SAO and SAOB are both high while SAE is low, gated in the sense amplifier, and a NAND2
       set-reset latch in rs_dio holds Q.
     - ``access`` bench checks Q a cycle after each read of 0 and 1; ``function`` bench counts
       any change of Q without a read as an error.
   * - R7
     - With a single-ended output one read polarity had no edge to time.
     - moderate
     - Time WL to the first of SAO or SAOB, check the side against the data, print a failing
       value when neither falls.
     - tests/test_rsmeas.py: SAO falling, SAOB falling, neither, wrong side.
   * - R8
     - The wake-up bench could pass on a stale Q.
     - moderate
     - A distinct word in each row, Q set to the complement before release, t_wake taken at the
       first read whose SAE fired and returned the retained word.
     - ``wakeup`` bench.
   * - R9
     - The power bench averaged I(VDD) and I(VDDM) instead of adding them.
     - moderate
     - Sum of both over whole cycles after warm-up, pin drivers on their own supply.
     - tests/test_rsmeas.py: 20 and 40 uA give 60 uA, a partial window is rejected.
   * - R10
     - Count figures passed when a run ended early, and the retention figure missed the
       header's own supply.
     - moderate
     - Each count states how many checks it expected and made and fails when they differ. The
       retention figure is I(VDDM) plus the header's VDD current.
     - tests/test_rsmeas.py (counted); ``function`` prints checks_expected and checks_made;
       ``retention`` bench feeds the header's VDD from its own source.
   * - R11
     - The CI budget counted one bench, and a planted fault reran the longest one.
     - moderate
     - Faults aim at short benches (access, snm); detect75 runs the screen without the march.
     - CPU time per bench at tt recorded in doc/ci_time.md.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - After a long power-down RDY could rise while CLK was high and let a held access open a
       word line on bitlines that were never precharged.
     - serious
     - rs_ctrl synchronises the header's flag with two rising-edge flops cleared by PD, and
       accepts an access only when the synchronised RDY is set, so a whole precharge phase
       with PD low comes first.
     - ``wakeup`` bench releases PD in both clock phases; row wakeup_no_early_wordline.
   * - S2
     - No bench compared the bitline split at SAE with the sense amplifier's offset.
     - serious
     - The access bench prints the smallest split at SAE over every bit and both polarities.
     - Row access_bl_split (100 mV) and the ``sa_offset`` bench, row sa_offset_sigma (15 mV
       over 64 fixed-seed samples), 11.6 to 12.5 mV on the schematic at the five corners.
   * - S3
     - A fixed ratio pattern attacks only the minority rows, so a weak cell in another row
       passes the screen.
     - serious
     - The sequencer must move the three-row minority over all eight rows of both halves, in
       both polarities.
     - Not built yet: the rule stands with the sequencer in signoff/pending.
   * - S4
     - A start-up bench that begins at the DC solution cannot show a clamp stuck in a
       zero-current state.
     - serious
     - The power-up half of the bench ramps every supply from 0 V with all nodes discharged and
       PD high, with no operating point.
     - ``startup`` bench, row clamp_startup. The hot-corner split of the first bench came
       from cells left metastable by a symmetric, noiseless deck, not from the header. Both
       halves now take one fixed-seed mismatch draw, and undecided cells fail the run
       (doc/header_startup.md).
   * - S5
     - A long write or a test pulse could pull the sense outputs low through the isolation
       devices and change the held Q.
     - serious
     - The latch nodes are gated with SAE before SAO and SAOB, so both are high whenever SAE is
       low.
     - ``function`` bench counts any change of Q on a write, test or idle cycle as an error.
   * - S6
     - Only codes 000 and 100 were used, so a dead or reversed trim bit went unseen.
     - moderate
     - The retention bench prints the settled VVDD at all eight codes, its smallest step and
       its range.
     - ``retention`` bench; rows retention_trim_step (15 mV) and retention_trim_range
       (150 mV). The schematic gave steps of 19.7 mV or more and ranges of 158 mV or more at
       every corner.

Findings on the weak-detect reference
-------------------------------------

The follower-set test level of the first macro met the screen at tt and ss_cold only, so the
level is now referenced to a replica column (rs_wdref) and the holders take their strength
from the shared line WDG. One review of the whole design with that change in it gave W1 to
W6, and the retention bench gave W7.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - When the bridged cell of column 9 flips, its column turns from 5/3 to 6/2, the split
       roughly doubles and the column's nominal minority cells (rows 5 and 7) can follow at
       sf_cold, while a split made small to stop this lets the bridged cell flip at 3/5.
     - serious
     - Holders and link sized so that the flagged column's nominal minority cells keep their
       data and the half-SNM cell holds at 3/5.
     - ``screen`` bench prints the step in level and split when the bridged cell flips and
       counts the column's minority flips; rows screen_spares_53 and screen_passes_35 on the
       column, detect_spares_nominal and detect_passes_bridged on the whole macro, at every
       corner.
   * - W2
     - A replica on VDD misses the array's VVDD sag, about 20 mV of flip level for 50 mV of
       sag, which at sf_cold moves the frozen level above the half-SNM edge.
     - serious
     - Replica cells on VVDD, and the screen bench draws the whole test current through the
       header.
     - ``screen`` bench, row screen_replica_gap (2 mV), and vvdd_sag_mv printed beside it.
   * - W3
     - A replica column scaled by 2 on unscaled holders freezes with the array about 34 mV
       above the replica's flip level.
     - serious
     - Cells, link and holders of the replica column scaled by the same factor.
     - ``screen`` bench, row screen_replica_gap (2 mV). The replica repeats the array's own
       devices, since wider devices fall into other model bins.
   * - W4
     - A level budget of 25 to 75% of the window allowed a threshold of 86% of nominal read
       SNM, above a good die's weakest cell, and a replica sigma of 5 mV put 8% of dies
       outside the band at sf_cold.
     - serious
     - Frozen level at 40 to 90% of the window with 3 sigma of replica mismatch, aim 60%;
       replica sigma 2 mV or less.
     - ``screen`` bench, row screen_level_position (40 to 90%); ``replica`` bench, the flip
       level's sigma over fixed-seed samples.
   * - W5
     - A pulse ended by CLK before the level froze passes a die silently.
     - serious
     - The pulse ends a fixed flip time after FROZEN or at CLK's fall, and TOK reports
       whether the level froze.
     - ``screen`` bench, rows screen_tok (1) and screen_tok_short (0); ``function`` bench
       counts a missing TOK after a test cycle as an error.
   * - W6
     - Half the array's test current flows along a narrow bitline and drops about 16 mV to
       the far rows, which Magic does not extract.
     - moderate
     - Bitlines drawn wide enough for a 2 mV drop, estimated from the drawn width and length.
     - doc/slice_layout.md: 1.83 mV on each line at 0.6 mA from the drawn metal. Every macro
       bench, the function rows among them, simulates the extracted slice.
   * - W7
     - The freeze detector, on VDD and gated by the replica's q6 at VVDD, drew 6.7 to 27 uA in
       power-down.
     - serious
     - Detector pull-up cut by a PMOS on WDB. Idle-off PMOS 0.18 um or longer.
     - ``retention`` bench counts rs_wdref's VDD current.

Findings on the read and write pulses
-------------------------------------

The first macro held a read's row open until SAE and a write's until CLK fell, so every read
swung a bitline by 1.4 to 1.7 V and the supply current missed its row on the extracted slice.
A read pulse and a write pulse now bound the swing. One review of that change gave P1 to P5,
the screen bench's waveforms gave P6, and the power bench with the kit's clock buffer on CLK
gave P7.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - An SAE chain started by the WLEN that the read pulse cuts sees only a runt pulse, so
       SAE never fires and Q keeps the last word.
     - serious
     - The read pulse and SAE are taps of one chain of kit cells started by the access phase:
       WLEN ends one buffer into the chain, SAE fires a delay cell and a buffer later, and the
       write's row and WEN end at the fifth tap. The taps stay high to the end of the phase.
     - ``access`` bench at every corner (wrong reads, SAE before its word line); rsbench
       checks that WLEN and SAE rose inside each read's step-bounded window.
   * - P2
     - A supply-current target of 30 uA cannot be reached by pulses, because a write swings
       one line of each column fully and the periphery draws about 2 pC a read.
     - moderate
     - Design target 43 uA. PCHB falls at the third tap in a read and the fifth in a write once
       the row is down, which ends the written line's float.
     - ``power`` bench at tt, row supply_current, with write_charge_pc and read_charge_pc;
       ``make powersplit`` for the split by block group (doc/power_split.md).
   * - P3
     - A pulse sized at the slowest corner misses the split at sf_cold.
     - serious
     - Pulse sized on the access bench at every corner. The least split is at fs_hot, not
       sf_cold, and the largest at sf_cold.
     - ``access`` bench, rows access_bl_split (every corner) and access_bl_split_max
       (ff_hot); the crossing runs for ss at 1.98 V (doc/read_pulse.md).
   * - P4
     - The planted SAE fault can stop failing access_time once SAE sits at the row's close.
     - serious
     - The access bench counts a read as wrong when its split at SAE is under 100 mV or SAE
       rises before its word line.
     - ``faults`` check of the sign-off: tests/faults/sae_taps_wlen.patch at every corner of
       access_time.
   * - P5
     - A model fitted to the first read would be off once the read changes.
     - moderate
     - The read and write pulses come before the model.
     - The model is not built yet (signoff/pending).
   * - P6
     - PCHB rose with WD, so WDG's fast rise coupled the floating pairs 0.4 to 0.54 V above
       VDD at the start of every test cycle.
     - serious
     - PCHB stays low until two delay cells after WD, TMR two cells later. After the pulse,
       rs_wdref holds WDG at VDD again as soon as TMR falls.
     - ``screen`` and ``function`` benches, rows screen_line_peak and function_line_peak
       (VDD + 0.1 V). Still unmet, see signoff/pending.
   * - P7
     - A write's row opened with WEN, before the written line fell; with CLK through a
       clkbuf_4, 52.1 uA.
     - moderate
     - Row opens at the second tap; WEN waits for PCHB.
     - ``power`` bench, CLK through a clkbuf_4.
