# The freeze detector conducted through every power-down

The freeze detector of rs_wdref was an inverter on VDD (2/0.15 PMOS, 0.42/0.3 NMOS) whose gate is q6, the q node of the replica's weak cell. While WD is low the replica's reset holds q6 at VVDD, and in power-down VVDD sits 0.6 to 1.3 V below VDD, so both detector devices conducted for as long as the macro was powered down and FROZEN sat high. The retention bench gave 26,623.7 nA at tt and 6,849.98 nA at ff_hot for array, replica column and header, of which 26,594.5 and 6,655.96 nA came from rs_wdref's VDD (`signoff sim signoff/retsnap.toml retention --corner C`, circuit of commit 6320286, stopped after the default code). The power-down benches had fed rs_wdref's VDD pin from the periphery supply, which no retention figure read, so only the replica cells' leakage on VVDD was counted. The retention bench now gives rs_wdref a supply of its own and counts it in i_ret_na.

The detector's pull-up now goes through a 4/0.18 PMOS on WDB, which is off while WD is low. The detector's NMOS then holds its output low, so FROZEN stays low through a power-down as it does between tests.

With the detector cut, rs_wdref alone still drew 3.06 uA from VDD at ff_hot. This was a scratch deck of rs_wdref alone with WD at 0, WDB at VDD, TMR at 0 and VVDD at 0.658 V. The 160/0.15 start pull-up holds off VDD while WDG is held at VSS, and it leaked 2.76 uA. Four more PMOS that are off with VDD across them leaked 0.29 uA: the replica word-line driver, the start buffer, the FROZEN driver and the ramp-release driver. At ff_hot a 0.15 um pfet_01v8 with 1.98 V across it leaks about 29 nA/um. At 0.18 um it leaks 1.2 nA/um with 86% of the linear drive, and at 0.2 um 0.05 nA/um with 78%. The start pull-up is now 208/0.2, with the same linear drive as before, and those four devices are 0.18 um with their widths raised by 7 to 10%. In the same deck rs_wdref then draws 4.8 nA at ff_hot and 0.38 nA at tt.

The larger gate of the start pull-up injects more charge into WDG when it turns off at the start of the ramp. In the screen bench at tt (`signoff sim -j 1 signoff/retsnap.toml screen --corner tt` on commit 76e51ff and on the new circuit) WDG stepped up by 67 mV there instead of 47 mV, and reached the same level at the freeze (1.5903 V against 1.5905 V) 3.4 ns later. Against the earlier step-bound tables the test pulse ended 2.9 to 5.3 ns later in the screen bench and 3.1 to 5.4 ns later in the function bench over the five corners, and the step-bound tables of the screen and macro benches were taken again.

In the CI run of commit dbb79a0 the retention current of array, replica column and header at code 100 was 29.6, 22.5, 198.8, 21.5 and 445.9 nA at tt, ss_cold, ff_hot, sf_cold and fs_hot, of which rs_wdref's VDD drew 0.38, 0.31, 4.77, 0.33 and 1.99 nA. Against the CI run of commit c468a83 the frozen level moved by at most 0.9 mV at any corner, and against the CI run of commit 9911875 every screen, detect, function and wake-up row held where it had held.
