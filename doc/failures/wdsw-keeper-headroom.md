# Cross-coupled keepers could not hold the linked bitlines

With only the link and the cross-coupled pfet keepers in rs_wdsw, every minority cell flipped at 5/3 and at 3/5 at tt, and the pair settled near 0.5 V. Eight open cells sink about 1.2 mA from the linked pair at 0.75 V, while a keeper whose gate sits on the other line at 0.75 V has only about 1 V of gate drive, close to the pfet threshold. Keepers of 56 um (with 112 um enables) set the threshold at 54% of nominal read SNM at tt, but at 1.62 V the same keepers let the pair fall to 0.53 V at ss_cold, and the nominal cells flipped. The pair is now held by an nfet source follower from VDD on each line (gate on WD, 15.5 um), which needs far less width and also passed at ss_cold. The keepers stay, at 1 um, for the split they add between the lines.
