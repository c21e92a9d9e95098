# Post-amplifier gain after extraction

The first extracted post-amplifier gave a gain of 37.2 at 10 MHz in the core_postamp bench at tt, against 25.6 for the schematic. Two causes added up.

- The tails were drawn as a few wide fingers (4 x 6 um for xtail1, 8 x 5.6 um for xtail2, 4 x 4.8 um for xtailtrim) where the schematic has 2 um fingers. LVS merges parallel fingers, so it passed, but the mirror ratio to the reference diode depends on the finger width. An operating point of the core_postamp deck at tt showed 150.7 uA from the supply against 125.6 uA, and mid_p 0.15 V lower.
- The first routing ran every multi-channel net to spines at the right edge of the cell, so mid_p and mid_n ran beside zp and zn for over 100 um. The extraction had 51 fF between mid_p and mid_n, and the coupling from each output back to the first stage's load is positive feedback at 10 MHz.

We placed each spine beside the pins of its net and drew every finger at the schematic's width (xtail1 12 x 2 um, xtail2 24 x 1.865 um, xtailtrim 8 x 2.4 um). The core_postamp bench on the extracted netlist now gives 25.47 at tt, 25.69 at ss_cold, 24.25 at ss_hot and 26.21 at ff_hot, within 1% of the schematic at every corner.

The planted layout fault of the core configuration repeats the first slip on xtail1 alone; it gives 32.1 at tt.
