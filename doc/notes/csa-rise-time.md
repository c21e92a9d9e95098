# CSA rise time

The 100 ps charge rises in 1.11 ns at tt and in 1.07 to 1.21 ns across corners (`csa_block`), against 0.5 to 0.7 ns. The loop crosses over at 225 to 251 MHz with 87 to 89 degrees of margin (`csa_loop`). The crossover is gm times the feedback factor over the output capacitance. The block's own input capacitance is about 300 fF at tt, including the Miller part of the input device's Cgd. That gives a feedback factor of 0.135. The output sees about 300 fF with the 150 fF load. Widths from 48u to 128u for the input device and 24u to 64u for the cascode all gave 230 to 255 MHz. A second cascode under the steal node, carrying the full 180 uA, raised the feedback factor from 0.126 to 0.165 but the crossover only to 270 MHz, so it was not kept. It was run at tt only. At ff_hot, where `pa` sits at 0.96 V, it would leave about 0.36 V for three PMOS devices. A 0.6 ns rise would need about 400 MHz at 60 degrees.

We tried a 490 fF capacitor at the cascode node to get a second-order step. That brought the rise to 0.98 ns at 74 degrees of margin, but the cascode's noise at `pa` went from 75 uV to 168 uV. We removed it, since ENC already misses its row.
