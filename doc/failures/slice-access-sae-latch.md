# Slice access bench read nothing at ss_cold and ff_hot

The first slice_access deck held READ high from time zero. The o21a that latches SAE then has two operating points, and at ss_cold and ff_hot the DC solution put SAE already high, so the amplifiers never saw an edge and no output crossed (the figure printed its failing value of 99 ns). READ now starts low for 1 ns, which clears the latch as rs_ctrl does between cycles, and every corner reads both polarities.
