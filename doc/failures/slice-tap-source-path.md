# Periphery sources joined to their rail through the tap

In the first periphery rows a source on the rail net dropped its local interconnect straight into the tap strip, and the tap's mcons carried it to the metal1 rail. Netgen matched, but signoff's LVS item reported the device as joined to its net only through the well or substrate, because the local interconnect over the tap contact belongs to the tap. Each such source now has its own mcon and a metal1 bridge to the rail, and its riser stops 0.17 um short of the tap. The report then moved to the scb inverter NMOS of the sense amplifier, whose cause was a gap in the periphery VSS track (see "Periphery VSS met the array only through the substrate").
