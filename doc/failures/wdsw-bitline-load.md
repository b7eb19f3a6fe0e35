# Test switches loaded the bitline past 40 fF

The first link (20 um, one finger) and followers (12 um, one finger) put 22 fF of junction and overlap capacitance on each bitline, and an AC run on the slice gave 52.7 fF on BL at tt. The link is now 6 um in two fingers and the followers are four-finger devices with the bitline on the shared drains. The sense amplifier's isolation devices went from 1 um to 0.6 um, and its output inverters to 0.42 um. The slice now measures 39.1 fF on BL and 40.0 fF on BLB at tt, with 12 fF of estimated wire on each.
