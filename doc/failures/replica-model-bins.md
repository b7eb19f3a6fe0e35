# A widened replica cell is not the array cell

The first replica column scaled every cell device by two in width (0.84, 2.8 and 1.4 um). Its weak cell, with pull-downs of 1.0 um times two, flipped at 8% of the way from the nominal to the half-SNM flip level at sf_cold and at 100% at ff_hot, from scratch ramps of one array column and one replica column on an ideal WDG. A nominal cell drawn at twice the width, which should flip exactly with the array cell, flipped 17 mV below it at sf_cold and 20 mV above it at tt, measured with forced bitlines. The wider devices fall into other bins of the SKY130 models, and folding them into two fingers of the cell's width moved the flip level as well (98% of the window low at sf_cold).

The replica now repeats the cell's own devices. Each replica cell holds eight copies of every rs_bitcell device at its width and length, as a vectored instance, so the nominal replica cell flips exactly where the array cell does at every corner, and the replica's link, followers and keepers are eight copies of the rs_wdsw devices.
