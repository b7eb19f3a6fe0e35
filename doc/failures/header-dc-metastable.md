# Operating point of header and array ends with metastable cells

An operating point of rs_header with 256 cells at PD high converged to every cell at q = qb, drawing 2.3 uA at tt, although the cells were given by .nodeset. Newton did not converge from the nodesets, ngspice fell back to source stepping, and source stepping starts from a symmetric cell. It happened whenever the header's core and stack nodes (pb, nb, ref, s0, s1, the trim gates) were left to the solver, and also with the array replaced by one column and a current-controlled current source. The power-down decks now take a first operating point of the header alone with a resistor in place of the array, and give every header node and the cell pattern at that VVDD as .nodeset for the second one. The cells are then checked in every result.
