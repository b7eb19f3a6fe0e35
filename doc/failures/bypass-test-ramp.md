# Test-level ramp slowed by ngspice bypass

ngspice's `option bypass=1` was tried on the function and access benches to cut CPU time. On the
access bench at tt it took 166.6 CPU seconds against 178.4 s for the run without it (a separate
run on a shared machine), with the access time at 1.9033 ns against 1.9032 ns. On the function
bench at fs_hot, with bypass and a 2 ns largest step, the test pulse never froze: TMR fell only
after CLK fell at 120 ns, TOK was missing after both screens, and the bridged cell was not
flagged (errors 3, bridged_flip_53 0).

The screen bench at fs_hot was then run twice on the same commit, once with bypass added to its
control lines. Bypass slowed the WDG ramp (1.396 V against 1.356 V 85 ns into the pulse) and
moved FROZEN from 185.7 ns to 202.9 ns. Bypass reuses a device's last evaluation while its
terminal voltages move less than the tolerances. The ramp moves only a few mV/ns, so the small
currents that set its slope are likely held at stale values.

Bypass is not used in any macro or screen bench. A bench that could use it must show the same
figures and the same test-level timing with and without it at every corner.
