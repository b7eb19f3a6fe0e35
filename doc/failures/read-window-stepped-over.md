# Row pulse stepped over by the transient

With the read pulse in rs_ctrl, the first access bench runs gave 32 wrong reads at every corner, although scratch copies of the same deck with a fine step read every bit. The bench bounded the step only from 0.3 ns before SAE, and the row pulse came about 1 ns before that. With its free step of up to half a nanosecond, ngspice stepped over the whole 0.3 ns pulse, the cells never saw their word line and the pairs did not split.

A read's step-bounded window now starts 0.2 ns before WLEN rises and ends 0.5 ns after SAE (rsbench's WLEN_DELAY and SAE_DELAY tables, taken from the access bench at each corner), and every run checks that both WLEN and SAE rose inside it, so a window that misses the pulse fails the read instead of losing it.
