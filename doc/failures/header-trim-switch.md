# Trim switch could not pass the lower stack nodes

The first trim switch was a single pfet between each diode node and the gate of its parallel diode. On the bottom diodes the node sits at 0.4 to 0.9 V, below the pfet threshold with its gate at VSS, so the gate of the parallel diode floated and dragged its node down. Code 000 then gave a stack of 0.41 V instead of about 1.2 V at tt. A series switch in the diode's source had the opposite problem: an open switch left a floating node that broke the operating point. The switch is now a transmission gate (pfet on TRIMk, nfet on its inverse) to the diode node, with an nfet to the lower node that parks the gate when the bit is set, so no node is left floating.
