# Ladder delay and the crossing window

With the planned ladder (8k, 4k, 3k and 2k with 20, 40, 60 and 80 fF), the zp - zn crossing at 2.4 fC came 4.72 ns after the start of the sensor current in the cfd_block bench at tt, outside the 3.0 to 4.5 ns window.

The post-amplifier adds about 1.0 ns (its two poles sit near 330 and 370 MHz), on top of 3.7 ns at dp - dn.

We scaled the ladder capacitors to 0.86 of the planned values (2.5 ns of Elmore delay at code 2). At tt the crossing is now at 3.37 ns at dp - dn and 4.37 ns at zp - zn. The RC product spreads by about 11% each way over the corners, so the two crossings cannot both stay in the window at code 2: zp - zn comes at 4.86 ns at ss_hot and ff_hot, and dp - dn at 2.99 ns at ss_cold. Code 0 brings zp - zn back to 4.3 ns at the hot corners.
