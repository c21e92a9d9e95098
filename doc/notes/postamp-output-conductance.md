# Post-amplifier gain lost to output conductance

The first post-amplifier used plain resistively loaded pairs at l = 0.13 um, with the offset trim pair and its return sources on the first-stage loads. The postamp_block bench at tt gave stage gains of 3.5 and 3.6 instead of 6 and 5.

The short devices have an Early voltage near 1 V, so the input pair added about 17 uS to each 22k load (45 uS) and the trim pair another 11 uS.

We put a cascode on the first stage and moved the trim pair and the return sources to the cascode sources, where their conductance no longer matters. The second pair went to 10/0.25 um. The bench now reads 5.3 and 4.8 at tt and 24 to 26 overall across the corners.
