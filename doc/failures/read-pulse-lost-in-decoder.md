# Read pulse lost in the row decoder

The first read pulse was cut one gate after the access phase: WLEN on an and2b_1, cut by an a21o fed from a buf_2 on the phase and from the read signal, and the high predecode on a32o_1. WLEN came out about 0.2 ns wide. At tt the word line reached only 1.39 V for 0.15 ns and the split was 150 to 190 mV. At ff_hot the 1x predecode gates ate the pulse, the word line peaked at 0.11 V and no read returned data (scratch copies of the access deck with a 20 ps step over every access, before the change went into rs_ctrl).

A cut taken straight from the phase, with the a21o alone in the path, was worse: at tt WLEN itself peaked at 1.21 V and no row opened (`signoff sim signoff/retsnap.toml access --corner tt`, 32 wrong reads).

WLEN is now an and2b_4 and the high predecode, the replica's gate included, is a32o_2, so the edges are sharp enough to carry a pulse of a few hundred picoseconds through three stages. The cut is taken after the buf_2 and the read signal. The word line now opens fully for 0.19 ns at ff_hot and 0.44 ns at sf_cold (access bench at every corner, extracted slice), and the least split is 218 mV at fs_hot.
