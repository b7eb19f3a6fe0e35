# Test pulse cut by CLK at fs_hot with the extracted slice

With the extracted slice in the macro, the WDG ramp carries the wiring of sixteen drawn slices, and the freeze came later than on the schematic: CLK rise to the end of the pulse went from 45.6 to 50.0 ns at tt and from 47.8 to 53.0 ns at ff_hot, and at fs_hot the replica had not flipped when CLK fell after 100 ns, so TOK stayed 0 in both test cycles. The column bench, whose fourteen nominal columns are copies of a schematic column, did not show it. Test cycles of the function bench now keep CLK high for 120 ns, the least clock-high time that the datasheet will give, and the pulse-end table of the step bound comes from the macro.
