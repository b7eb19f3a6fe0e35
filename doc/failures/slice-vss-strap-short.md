# Slice VSS join shorted BL

The first extraction of the drawn slice merged BL and BLB into VSS. The metal2 piece that joins the periphery's VSS track to the array's VSS strap reached x = 1.0 um inside the bottom tap row, where the BL metal2 of the array also ends at x = 1.0 um, so the two touched. The bottom tap row is now its own cell whose bitline metal2 is narrowed to 0.8 um, and the VSS join ends inside that row.
