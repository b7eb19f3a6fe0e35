# Hold SNM read as zero at sf_cold

The hold butterfly at sf_cold has its stable points at the rails. The two sweeps overlap only
to a few mV short of the rail, so the lobes never closed inside the overlap and the margin came
out as 0 mV against about 337 mV.

The measurement now counts an end of the overlap as a crossing when the gap there is within 1%
of the swing. A test with hold-like curves that stop short of the rails was added.
