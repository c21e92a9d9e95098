# First-stage bandwidth and the second pair's overlap

With the cascoded first stage in place, the postamp_block bench at tt showed a first-stage bandwidth of 106 MHz against the 300 MHz target.

The second pair's gate-drain overlap (about 0.5 fF/um) is multiplied by the second-stage gain, so a 12 um pair put some 50 fF on each first-stage output.

We reduced the second pair to 10/0.25 um and added 7.5 fF MIM capacitors from each first-stage output to the opposite second-stage output, which cancel most of the overlap. The first stage now reaches 309 to 343 MHz over the corners. Note that the cancellation depends on the overlap and MIM tolerances, so the bandwidth should be checked again on the extracted view.
