# cfd: charge left on the filter outputs after a large pulse

With the servo held while `arm` is high, `pa` is back within 0.4 mV of its baseline 1.5 us after 20 fC at 700 nA, but the function bench at tt still times the 2 fC charge that follows 1.30 ns later than a lone 2 fC charge (`recovery_shift_ps` = 1297, limit 800). Before the hold it was 1.40 ns.

A short deck (20 fC at 700 nA, then 2 fC 1.5 us later, trim code 16, tt) shows where the rest comes from. Before the second charge `pa` is 0.4 mV above its baseline, the post-amplifier's offset loop has moved by 1.6 mV at its filter, and the filter outputs `dp - dn` sit 1.0 mV above their baseline, which the post-amplifier turns into 66 mV at the discriminator input, more than the whole return offset. The outputs are held only by their pseudo-resistor chains (tens of microseconds with 170 fF), so this charge stays for the whole 1.5 us. During the pulse `dp` falls by about 200 mV and `dn` by about 120 mV, and the chains return different charges to the two sides.

A `dn` chain of 0.6 times the length, so that both sides would lose the same charge if the chains were linear, left the shift unchanged (1.0 mV), so the chains' nonlinearity at a 200 mV excursion sets it. The fix still to be made is at the filter outputs: clamp the excursion the chains see, or give both outputs the same excursion for slow signals. Until then the function rows stand in the pending list with this figure.
