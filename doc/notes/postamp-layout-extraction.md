# Post-amplifier after extraction

The first extracted post-amplifier gave a gain of 37.2 at 10 MHz in the core_postamp bench at tt, against 25.6 for the schematic. Two causes added up.

- The tails were drawn as a few wide fingers (4 x 6 um for xtail1, 8 x 5.6 um for xtail2, 4 x 4.8 um for xtailtrim) where the schematic has 2 um fingers. LVS merges parallel fingers, so it passed, but the mirror ratio to the reference diode depends on the finger width. An operating point of the core_postamp deck at tt showed 150.7 uA from the supply against 125.6 uA, and mid_p 0.15 V lower.
- The first routing ran every multi-channel net to spines at the right edge of the cell, so mid_p and mid_n ran beside zp and zn for over 100 um. The extraction had 51 fF between mid_p and mid_n, and the coupling from each output back to the first stage's load is positive feedback at 10 MHz.

We placed each spine beside the pins of its net and drew every finger at the schematic's width (xtail1 12 x 2 um, xtail2 24 x 1.865 um, xtailtrim 8 x 2.4 um). The core_postamp bench on the extracted netlist now gives 25.26 at tt, 25.46 at ss_cold, 24.18 at ss_hot and 26.00 at ff_hot (signoff run on the core configuration), within 1.5% of the schematic at every corner.

The planted layout fault of the core configuration repeats the first slip on xtail1 alone and moves the gain to 29.7 to 33.8, outside its row.

## Bandwidth

The gain holds, but the first pass lost half the bandwidth to the wiring on mid_p, mid_n, zp and zn. The postamp_block bench at tt gives:

| figure | schematic | first extraction | first pass | now |
|---|---|---|---|---|
| bw1_mhz | 328.7 | 148.5 | 168.8 | 223.8 |
| bw2_mhz | 365.7 | 220.0 | 243.6 | 284.6 |
| bw_mhz | 242.6 | 117.2 | 130.8 | 170.1 |
| delay_ps_2f | 1035 | 1819 | 1647 | 1426 |

The wiring on the high-impedance nodes, from the extraction of the core configuration:

| net | first pass (fF) | now (fF) |
|---|---|---|
| mid_p | 19.2 | 11.6 |
| mid_n | 18.4 | 12.8 |
| casc_p | 35.5 | 28.1 |
| casc_n | 36.4 | 27.7 |
| zp | 17.5 | 9.9 |
| zn | 22.3 | 10.5 |

The steps, each with postamp_block at tt on its extraction:

1. The PMOS sources moved from above the resistors to under the pairs, so casc_p and casc_n no longer run up through the resistor row. The first filter segments stand in the resistor row beside the loads, so zp and zn need no spine up to the filter rows. The gates of the cascodes, the input pair, the trim pair and the dummies leave downwards, which empties the load channel of all but the two stages' outputs, and every channel is now as wide as its tracks. bw_mhz 151.2.
2. Sending the second pair's gates down as well, with mid_p and mid_n spined through the pair row, gave 145.6, so it was dropped.
3. Dropping single coupling capacitors from the step 1 extraction showed where the loss is. Without mid_p to zn and mid_n to zp it gave 207.8, and without mid_p to zp and mid_n to zn only 133.6. The first kind is multiplied by the second stage's gain, the second kind works like the neutralising pair. With mid_p and mid_n on the tracks next to the pairs and zn and zp above them, every stub of one pair crosses both tracks of the other, so the two kinds nearly match. bw_mhz 168.2.
4. The second-stage loads, the neutralising pair and the first-stage loads now stand over the pairs they load, output pieces first. bw_mhz 170.1.

With the wiring of the six nets removed from the final extraction, the bench gives 254 MHz, so these nets hold all of the remaining loss. About 4 to 5 fF on each is to vss, and 1.5 to 2 fF is to the cascode source or bias that shares the fingers. The next step is shared diffusion in the pairs instead of a ring for every finger.
