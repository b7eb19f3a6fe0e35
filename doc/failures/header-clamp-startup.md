# Clamp bias stuck in a zero-current state

The bias core is a beta multiplier whose resistor is a chain of triode nfets. With the chain gated by the top of the diode stack, or by two diodes fed from the core, the core could not conduct until its own output was up. A power-up ramp at tt and ss_cold with every node discharged left the core at a few hundred pA, ref at 0.2 V and VVDD at 0.37 V. A diode chain from pb to nb and a pfet pulling pb down while the gate node was low were both too weak, because the pfet mirror threshold near 0.9 V leaves pb too high to turn the mirror on. The chain is now gated by VDD, so the core always has a loop gain of 2 at low current, and MST pulls pb down while ref is low. The start-up ramp now settles within 1 mV of the operating point at tt and ss_cold. The cost is a bias current that follows VDD, about 37 mV on VVDD from 1.62 to 1.98 V.

An earlier start-up device that was turned on by nb and fed nb latched into an 11 uA state, because each device turned the other on harder. It was removed.
