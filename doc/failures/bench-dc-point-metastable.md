# Power-down DC point left the cells metastable

The first power-down benches set the stored pattern and VVDD by .nodeset alone. At tt code 011,
at ff_hot and at fs_hot the operating point fell back to gmin stepping and ended with every
cell at q = qb, which pulled VVDD down by 0.2 V and gave a false level and current.

The floating bitlines had no start value. The benches now seed the point from the header's own
operating point, give the bitlines a start at the VVDD level, and hold each cell's low node by
.ic through the transient's operating point. The retention bench also fails a code whose cell
is left metastable.
