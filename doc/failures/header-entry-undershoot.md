# VVDD undershoot on entry to power-down

On entry at ff_hot, VVDD fell on array leakage from 1.98 V, passed the clamp level and reached 0.576 V against a settled 0.665 V. The 200/1 follower draws its channel charge from ref as it turns on, and ref, fed by 9 nA, dipped by 116 mV and took tens of microseconds to recover. MCR (2 pF of nfet gate) now holds ref, and VVDD stops at 0.637 V, 28 mV under the settled level. The 2 pF also slows the first charge of ref at power-up, so ref takes 0.17 ms (fs_hot) to 0.35 ms (sf_cold) to reach 0.8 V after a 10 us supply ramp.
