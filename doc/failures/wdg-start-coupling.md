# WDG fell when the rows opened

In the first screen bench run at tt, the pull-up that starts WDG at VDD let go when TMR rose. The eight rows of every column then pulled their pairs from VDD to about 0.9 V within 200 ps, and the follower gates coupled that fall into WDG, which dropped from 1.8 V to 1.2 V (40 um pull-up) or 1.4 V (held 2 ns longer). The pairs undershot to 0.6 V and every minority cell of the half flipped (nominal_flips_53 = 47). Two delay cells from WD to TMR also left WDG at 0.95 V when the rows opened.

The fix has three parts. TMR now follows WD by four delay cells. The pull-up was made 160 um wide (now 208/0.2, doc/failures/replica-detector-power-down.md) and stays on until two long-channel inverters in rs_wdref release the ramp, about 2 ns after TMR, when the level has settled. The replica's own precharge holds its pair until its row opens, so WDG rising cannot lift the replica pair above VDD. The array pairs are still lifted to about 2.27 V by WDG rising while PCHB is high, which the rows pull down again without harm at every corner run so far.

The ramp's current source was also too strong at first: 0.42/2 um gave 13 mV/ns on the level at tt, and 0.42/8 gives about 3 mV/ns.
