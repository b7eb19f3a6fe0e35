# Whole-macro runs killed for memory in CI

In the first whole sign-off every function and detect75 run ended with ngspice killed (exit
-9) at every corner. Ten whole-macro transients ran at once, and each kept every node of the
macro over two microseconds, several gigabytes a run on a 24 GB machine.

The whole-macro benches now save only the vectors they measure before the transient.
