# Replica word line closed ahead of the rows

The first replica row took both NAND inputs from predecode copies driven by WLEN and TMR. At the end of an access both inputs fell together, so two PMOS pulled the replica gate up where a selected row has one. In the tt testbench WLREP reached 0.2 V at the moment the real word lines crossed 50%, so the replica reported a closed row before the rows were closed.

The replica gate now holds its low-predecode input at VDD, as a selected row does, and switches on the high-predecode copy alone. In the tt testbench WLREP now crosses 0.2 V 15 ps after the last real word line in reads, writes and test cycles.
