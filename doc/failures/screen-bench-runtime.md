# Fifteen real columns made the screen bench too slow

The first screen bench placed fifteen nominal columns of eight cells, holders, precharge and 25 fF per line beside the bridged slice, and read every cell's state through a measure per cell. The 5/3 run at tt had used 15 minutes of CPU and 1.8 GB without finishing and was stopped. The measures also needed every cell node saved.

The bench now keeps one nominal column (x0) and draws its VVDD, VDD and WDG currents fourteen more times through current-controlled sources in the bench, so the header, the supply resistor and the WDG ramp carry a whole array. The cells' states come from the saved q nodes of the two columns, and x0's flips are counted once for each column it stands for.
