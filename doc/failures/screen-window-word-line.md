# Window edges taken at the wrong word-line level

The first screen bench measured the window edges with the forced cells' word line at the ideal VDD. In the column the rows sit 35 to 40 mV lower, since VDD comes through the bench's 1 ohm resistor and the test pulse draws tens of mA from it. The weaker access devices move every flip level down, so the edges read too high against the column's frozen level, and level_position_pct read 5.6% at tt and 12% at ss_cold where a scratch run on ideal supplies gave 43% and 57%.

The forced cells now take the VVDD and the word-line level that the column has at the freeze, and the bench prints both.
