# Post-amplifier after extraction

The first extracted post-amplifier gave a gain of 37.2 at 10 MHz in the core_postamp bench at tt, against 25.6 for the schematic. Two causes added up.

- The tails were drawn as a few wide fingers (4 x 6 um for xtail1, 8 x 5.6 um for xtail2, 4 x 4.8 um for xtailtrim) where the schematic has 2 um fingers. LVS merges parallel fingers, so it passed, but the mirror ratio to the reference diode depends on the finger width. An operating point of the core_postamp deck at tt showed 150.7 uA from the supply against 125.6 uA, and mid_p 0.15 V lower.
- The first routing ran every multi-channel net to spines at the right edge of the cell, so mid_p and mid_n ran beside zp and zn for over 100 um. The extraction had 51 fF between mid_p and mid_n, and the coupling from each output back to the first stage's load is positive feedback at 10 MHz.

We placed each spine beside the pins of its net and drew every finger at the schematic's width (xtail1 12 x 2 um, xtail2 24 x 1.865 um, xtailtrim 8 x 2.4 um). The core_postamp bench on the extracted netlist now gives 25.47 at tt, 25.69 at ss_cold, 24.25 at ss_hot and 26.21 at ff_hot, within 1% of the schematic at every corner.

The planted layout fault of the core configuration repeats the first slip on xtail1 alone; it gives 32.1 at tt.

## Bandwidth

The gain holds, but the wiring on mid_p, mid_n, zp and zn halves the bandwidth. The postamp_block bench at tt gives:

| figure | schematic | first extraction | now |
|---|---|---|---|
| bw1_mhz | 328.7 | 148.5 | 168.8 |
| bw2_mhz | 365.7 | 220.0 | 243.6 |
| bw_mhz | 242.6 | 117.2 | 130.8 |
| delay_ps_2f | 1035 | 1819 | 1647 |

The first extraction already had the spines beside their pins. Sending the drains of the cascodes and of the second pair up, into the channel under their loads, and moving the neutralising pair into the resistor row brought mid_p to 19 fF and zn to 22 fF. What is left is spread over a dozen neighbours (vss 5.9 fF on zn, mid_n 3.3 fF, cbias 2.9 fF on mid_p, and so on). A track pitch of 1.2 um instead of 0.8 um made it worse (bw_mhz 119.6), since the stubs grow with the channels. Each stage still needs 300 MHz; that takes a denser layout of the pairs and loads (shared diffusion, no ring per finger), and the filter's crossing in the pixel is 0.6 to 0.8 ns later until then.
