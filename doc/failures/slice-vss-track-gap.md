# Periphery VSS met the array only through the substrate

After every periphery source had its own metal path to its rail, signoff's LVS item still reported the scb inverter NMOS of the sense amplifier (1.72, 9.44) as joined to its net only through the well or substrate, while Netgen matched uniquely. The fault was not at that device. The periphery's metal2 VSS track ended 0.18 um above the rail of the top follower row (54.5 um), and the piece that joins it to the array's VSS strap started at the top of that row (60.2 um). The whole periphery VSS, with the labelled VSS of the array above it, was therefore one net only through the p-taps and the substrate, and the check named one device of it.

The join now starts at the top VSS rail of the periphery, so the track runs on in metal2 to the strap. The LVS and faults items pass, and the extracted bitline wiring rose by 0.6 fF (BL) and 0.5 fF (BLB).
