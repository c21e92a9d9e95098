# Discriminator after extraction

The extracted discriminator does not fire on the 2 fC shape of the core_zcd bench (105 mV of underdrive held for 0.3 ns, returning at 0.1 V/ns) at tt, ss_hot and ff_hot, and fires after 2013 ps at ss_cold. The schematic fires after 1254 ps at tt, 1470 ps at ss_cold, 1474 ps at ss_hot and 1080 ps at ff_hot (core_zcd with --schematic). In the pixel, the walk bench at tt on the extracted core gives a hit for every charge from 2 to 20 fC (see "Core layout").

The first pass drew the common-source converter and stopped there, with 10 to 18 fF on its inner nodes. The converter is now the push-pull mirror pair, and the layout was redrawn for it. Each attempt below was judged with core_zcd at tt on its own extraction, with the wiring in fF on the nets of the signal path.

| attempt | on | op | an | ap | da | db | mn | cmp | trigb | result |
|---|---|---|---|---|---|---|---|---|---|---|
| 1. first pass's wiring, quads of half-width fingers | 16.6 | 18.0 | 12.4 | 11.8 | 9.2 | 9.4 | 12.7 | 12.8 | 35.3 | no hit, on - op reaches -40 mV against -83 mV |
| 2. as 1, an empty track beside each of these nets | 13.2 | 13.8 | 9.3 | 8.9 | 7.8 | 7.7 | 10.6 | 11.1 | | no hit |
| 3. tracks of the row above at the top of their channel, channels sized to their tracks | 9.2 | 9.8 | 6.0 | 8.3 | 5.8 | 4.7 | 5.2 | 5.3 | 33.6 | no hit, cmp peaks at 0.70 V |
| 4. as 3, logic over the buffer | 9.2 | 9.7 | 6.1 | 8.3 | 5.8 | 4.7 | 5.3 | 5.3 | 12.3 | no hit |
| 5. as 4, whole input devices | 7.4 | 7.7 | 6.0 | 8.3 | 5.8 | 4.7 | 5.2 | 5.3 | 11.6 | no hit, on - op reaches -65 mV |
| 6. as 5, converter pair by its loads, mirror branches interleaved | 7.4 | 7.7 | 6.1 | 5.4 | 6.5 | 5.2 | 5.7 | 5.3 | 13.0 | no hit, cmp peaks at 0.69 V |

Attempt 3 did most of the work. The tracks of nets reached from the row above used to sit right over the tracks of the row below, in the middle of a channel sized for the worst case, so every pin of the signal path had a 10 um stub. Attempt 5 gives up the common-centroid quads of the input pairs. The threshold pair now stands outside the signal pair (thr1, sig1, sig2, thr2), which halves the drains on on and op.

## What the schematic tolerates

Capacitors to ground in the core_zcd bench at tt, on the schematic, at the values of attempt 6:

| added | delay |
|---|---|
| nothing | 1254 ps |
| signal path only (on 7.4, op 7.7, an 6.1, ap 5.4, da 6.5, db 5.2, mn 5.7, cmp 5.3 fF) | 1089 ps |
| logic only (trigb 13, trig 11, seen 13, seenb 10 fF) | 1330 ps |
| both | no hit |
| 13 fF on cmp alone | no hit |
| 13 fF on mn alone | 1311 ps |

So the lumped loads of the final layout stop the schematic too. Scaling the wiring of trigb, trig, seen and seenb in the extraction by one half makes it fire at tt (1224 ps), by 0.7 does not. On the extraction cmp peaks at 0.69 V at tt, against 1.10 V on the schematic, so the margin has to come from the circuit, for example a larger first buffer or more current in the converter.
