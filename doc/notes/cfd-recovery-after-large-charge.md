# Recovery after a large charge: the filter outputs and the offset loop

## Failure

With the servo held while `arm` is high, `pa` is back within 0.4 mV of its baseline 1.5 us after 20 fC at 700 nA, but the function bench with the extracted core still timed the 2 fC charge that follows 1.35 to 2.19 ns later than a lone 2 fC charge over the corners (`recovery_shift_ps`, limit 800; 1.55 ns at tt). Before the hold it was 1.40 ns at tt on the schematic.

## Cause

A short deck of the whole pixel (extracted core, tt, 700 nA, trim code fixed at 16, a lone 2 fC at 2.0 us, 20 fC at 4.0 us and 2 fC at 5.5 us) recorded the nodes between `pa` and the discriminator. Just before the second 2 fC charge:

- `dp - dn` sat 1.0 mV above its value before the 20 fC charge. During the pulse `dp` falls by about 200 mV and `dn` by about 120 mV for some 500 ns, and their pseudo-resistor chains (tens of microseconds with 170 fF) return different charges to the two sides. The charge stays on the outputs for the whole 1.5 us.
- The offset loop's filter (`filt_p - filt_n`) had moved by 1.3 mV. The loop integrates the post-amplifier's output during the pulse, when it is driven far from balance, and takes microseconds to return.

Both push the discriminator input the same way: `zp - zn` was 59 mV above its value before the pulse, and the hit came 1.37 ns late against the lone charge in that deck.

## Attempts

1. The servo hold alone (doc/notes/csa-servo-hold.md): `pa` within 0.4 mV, shift still 1.30 ns at tt (schematic).
2. A `dn` chain of 0.6 times the length, so that both sides would lose the same charge if the chains were linear: the residue on `dp - dn` stayed at 1.0 mV and the shift did not move.
3. A settling window in the post-amplifier, kept (below).

## Fix

The original pixel's second prototype closes switches across the resistors of its offset loop's filter after each pulse, so that the loop regains balance before the next one (Integrated Front-End Electronics for High Precision Timing Measurements with Radiation Detectors, section 4.2.1.2, the post-amplifier of the P-TDC demonstrator). The post-amplifier now does the same. It takes `arm` as an input; `late` follows `arm` up and runs down through a long copy of the reference diode into 100 fF, and for 0.61 to 0.78 us after `arm` falls (over the corners) a PMOS switch across each filter chain lets the loop settle in about 100 ns. The loop then takes out whatever offset the pulse left, on the filter outputs and on its own filter alike. The window opens only after `arm` falls, so the loop is slow while a charge is being timed, and it is shut at the operating point. The walk, jitter and loop benches, which start from the operating point, do not see it.

The first layout ran `settle_b` in the channel above the resistor row beside the `filt_n` track. The extraction gave it 4.1 fF to `filt_n` against 2.2 fF to `filt_p`, and its 1.2 V edge at the end of the window left 0.4 mV on the filter, so every window shifted the next hit by about 0.15 ns at tt. The switch gates are now wired from the channel below the row, where neither filter net runs; in the same deck a 2 fC hit then came 7.341 ns after its charge from the operating point, 7.317 ns after one window and 7.347 ns after the 20 fC charge. At the other corners, with the codes that the function bench trimmed to, the hit after one window moved by 0.060 ns (ss_cold), 0.075 ns (ss_hot) and -0.038 ns (ff_hot) against the one from the operating point.

## Figures

Function bench with the extracted core, one corner a run (`signoff sim signoff/auccfd.toml function --corner C`), on the tree of the commit that brought the window. The lone 2 fC charge now comes 1.5 us after the 2.4 fC one, as the charge after 20 fC does; before, it came 0.5 us after it, while `pa` was still 1.1 mV off its baseline at tt.

| corner | trim code | recovery_shift_ps | baseline_shift_mv |
|---|---|---|---|
| tt | 16 | 8 | 0.27 |
| ss_cold | 18 | 84 | 0.47 |
| ss_hot | 16 | 107 | -0.48 |
| ff_hot | 15 | -197 | -0.62 |

## What remains

A charge that arrives inside a window is partly taken out by the fast loop, and what the loop held when the window shut stays until the slow loop returns. In the function bench the first charge after the trim search (2.4 fC at 4.5 us) comes 0.40 ns later than the lone 2 fC charge at tt; without the window it came 0.07 ns earlier than the 2 fC charge that then followed it: the strobes of the last two trim checks inject inside the window that the first check opens. The next hit's window clears it. No row judges this; it bounds how soon after a hit a second charge is timed at full accuracy (about 1 us at tt).

The window now lasts 2.2 to 4.6 us and its logic no longer kicks the tails while a hit is timed (doc/notes/postamp-window-charges.md).
