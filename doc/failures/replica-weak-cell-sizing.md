# Narrow pull-downs do not track the bridged cell

With the replica built from copies of the cell devices, a weak cell made by dropping pull-down copies still tracked the half-SNM cell poorly. With five of eight pull-down copies on the qb side, the weak cell flipped at 44% of the window at tt, 81% at sf_cold and 27% at fs_hot (forced bitlines at each corner's 5/3 split, 800 ns ramps). Narrower pull-up devices moved every corner by about the same amount, and a wider access device on the BLB side tilted the corners like the pull-downs.

The bridge pulls q down and qb up at once, and at a low level the q side dominates. Extra access copies on the BL side act in the same way. With five access copies on the BL side against four of every other device (1.25 times the access width), the weak cell sat at 41 to 58% over the five corners, the closest tracking of every sizing tried. The replica's weak cell now has eleven BL-side access copies against eight of every other device (1.375 times), which the same sweep put at 58 to 76%, to leave room for the lag between the cell's trip and the freeze.
