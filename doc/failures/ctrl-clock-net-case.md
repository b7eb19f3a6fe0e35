# Control clock shorted by net name case

In the first netlist of rs_ctrl the buffered clock was named `clk`, beside the port `CLK`. SPICE names are not case sensitive, so the clock buffer drove its own input. The clock inside the block sat near 0.4 V, no flop ever toggled and RDY never rose in the tt testbench.

The internal nets are now named `clock`, `clock_mid` and `clock_late`. No internal net of rs_ctrl, rs_rowdec or rs_dio differs from a port name by case alone.
