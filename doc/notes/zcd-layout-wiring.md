# Discriminator after extraction

The drawn discriminator is the first cut's converter (five-transistor stage into the PMOS common-source stage xcs with its sink xsk) with the sizes of the current schematic. DRC and LVS are clean, and the extracted cell fires in the core_zcd bench at every corner (signoff run on the core configuration, which passes as a whole):

| corner | extracted (ps) | schematic (ps) | limit |
|---|---|---|---|
| tt | 1615 | 1253 | at most 1700 |
| ss_cold | 1597 | 1366 | at most 1700 |
| ss_hot | 1653 | 1375 | at most 1700 |
| ff_hot | 1584 | 1193 | at most 1700 |

The schematic figures are core_zcd with --schematic at the same corners. The margin at ss_hot is 47 ps.

## Layout

- The signal row holds the first-stage loads, the input pairs, the second stage with its loads, the converter pair, the diode xld, the mirror xlo, the output device xcs, and then the sink, both buffers and the hit gate. Every pin of these goes to the channel under the row, so on, op, an, ap, o1, dd, cmp, trigb, hitb and hit never leave that channel.
- The seen gate stands over the buffers, inside the height of the load resistors, with its pins in the channel above the signal row. trig reaches it on one spine.
- The threshold pair stands outside the signal pair (thr1, sig1, sig2, thr2) between shorted dummies. Both pairs are common-centroid about the middle of the four, with whole devices. Quads of half-width fingers were tried in the earlier passes and doubled the drains on on and op.
- The sink xsk and the converter tail xtcmp are each one 9.6 um finger, so the sink copies the tail current at the same geometry. With the tail in two 4.8 um fingers and the sink in one, the extracted cell lost its hit at ss_cold (attempt 5).
- The drains and sources of the signal path, the sink and the logic drivers get one Via1 at their pin instead of the generator's Metal2 strip (`lay::bare`).
- The divider stands on top, over the channel above the signal row.

The cell is 166.0 by 89.0 um (14768 um2 in signoff), against 121.5 by 104.1 um with the logic rows over the signal row.

## Wiring on each node

Wiring in fF on each node of the extracted netlist, summed over its capacitors to ground and to other nets:

| node | on | op | an | ap | o1 | dd | cmp | trigb | trig | seen | seenb | hitb | hit | gb |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fF | 6.68 | 7.09 | 5.92 | 5.28 | 5.22 | 4.54 | 7.66 | 13.64 | 15.83 | 27.44 | 20.55 | 8.39 | 8.61 | 18.38 |

Every inner node of the signal path (on, op, an, ap, o1, dd, cmp) is under 8 fF. The logic nets are not, because every gate has poly contacts at both ends and each pin brings its Metal1 and Metal2 patches and a via stack before any track. seen and seenb are set during the underdrive, ahead of the return edge that sets hit, so their load costs the least.

## Attempts

Each attempt was judged with core_zcd on its own extraction, in ps after the zero crossing. The figures of attempts 1, 2, 3, 5, 6 and 7 come from signoff run on the core configuration. Those of attempt 4 and of the rejected variants come from signoff sim of core_zcd alone at the corners shown.

| attempt | cmp | trigb | trig | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|---|
| 1. second pass's floorplan, logic rows over the signal row | 8.99 | 12.53 | 11.25 | 1788 | 1733 | no hit | 1646 |
| 2. logic in the signal row after xcs | 9.58 | 13.76 | 14.62 | 1662 | 1803 | no hit | 1516 |
| 3. as 2, an empty track beside trigb, hitb and hit | 9.58 | 13.45 | 18.78 | 1547 | 1718 | no hit | 1413 |
| 4. as 3, pins without the Metal2 strips | 8.26 | 13.33 | 18.62 | 1529 | | no hit | |
| 5. as 4, sink as one 9.6 um finger | 7.66 | 13.33 | 18.62 | 1309 | no hit | no hit | 1250 |
| 6. as 5, converter tail as one 9.6 um finger | 7.66 | 13.33 | 18.62 | 1424 | 1486 | no hit | 1395 |
| 7. as 6, seen gate over the buffers, empty track beside trig | 7.66 | 13.64 | 15.83 | 1615 | 1597 | 1653 | 1584 |
| rejected: as 3, every trigb gate next to the buffer | 10.21 | 12.50 | 14.67 | 1861 | 1773 | no hit | |
| rejected: as 6, seen gate in the row after the buffers | 7.66 | 16.15 | 11.00 | 1523 | 1541 | no hit | |
| rejected: as 6, xmuxy after the hit PMOS, trig inputs of the seen gate moved forward | 7.66 | 13.49 | 20.10 | 1927 | 2001 | no hit | |

In attempt 1 on, op, an, ap, o1 and dd were already 4.5 to 7.7 fF, and cmp and the logic set the delay. The last rejected variant put 2.9 fF between trig and gb, the gate of the threshold pair, against 0.3 fF in attempt 6, so the mux kicked the threshold as trig switched. gb must stay away from trig and trigb.

## ss_hot

At ss_hot in attempt 3, cmp peaks at 0.70 V on the extraction against 0.98 V on the schematic, and trigb only falls to 0.68 V, so the buffer never switches. We scaled the wiring capacitors of single nets in the ss_hot deck of attempts 3 and 6:

| extraction | wiring changed | delay at ss_hot |
|---|---|---|
| 3 | none | no hit |
| 3 | cmp removed | 1455 ps |
| 3 | cmp halved | no hit |
| 3 | trigb removed | 1431 ps |
| 3 | trigb halved | no hit |
| 3 | o1 and dd removed | 1618 ps |
| 3 | on and op removed | 1615 ps |
| 3 | an and ap removed | no hit |
| 3 | trigb, trig, seen, seenb, hitb and hit removed | 1306 ps |
| 6 | none (cmp peaks at 0.78 V, trigb falls to 0.33 V, trig reaches 0.53 V) | no hit |
| 6 | trig halved | 1676 ps |
| 6 | trigb halved | 1432 ps |
| 6 | seen and seenb removed | no hit |

After attempt 6 the buffer switched at ss_hot, and the second inverter on trig was what missed. Attempt 7 moves the seen gate off the long track of the logic, and it fires at every corner. The margin is small. At ss_hot the circuit needs nearly all the wiring gone on cmp or trigb to gain much, so more margin has to come from the circuit, for example a first buffer whose threshold sits below 0.7 V at ss_hot or more current in the output stage.

## In the pixel

With the extracted core in place of the three schematics (signoff sim on the pixel configuration, walk at tt with --samples 0, jitter at tt and ss_hot) and the same runs with --schematic:

| bench | attempt 7 | schematics | limit |
|---|---|---|---|
| walk at tt (ps) | 141.8 | 57.3 | at most 800 |
| crossing at 2 fC, walk at tt (ns) | 5.40 | 4.36 | |
| hit at 2 fC, walk at tt (ns) | 7.26 | 5.57 | |
| hit at 20 fC, walk at tt (ns) | 7.13 | 5.55 | |
| jitter at tt (ps) | 123.0 | 111.0 | at most 150 |
| jitter at ss_hot (ps) | 157.5 | 139.6 | at most 150 |

Every charge of the walk bench gives a hit, with the trim search settling at code 16. On the extraction of attempt 3 the same walk run stopped in the trim search, because arm was already high before the strobe at codes 8, 4 and 2, with hit and arm both high in the operating point. The runs on attempts 6 and 7 completed. The jitter at ss_hot misses its limit on the extracted core. The filter's slope at the crossing is 1.67 mV/ns there against 2.46 on the schematics, while the noise at the discriminator's input is 9.6 against 11.5 mV, which points at the filter and the post-amplifier more than at the discriminator.

In zcd_block at tt on the extraction the threshold is 40.0 mV and the return point 9.0 mV, but the first hit needs 84.5 mV of underdrive, against 67.8 mV on the schematic. That is close to the 2 fC underdrive that the margin bench reads on the schematics (85.5 mV at tt in the first cut). The walk bench on the extracted core, without mismatch samples, still gives a hit for every charge at ss_cold and ss_hot:

| corner | walk (ps) | trim code | hit at 2 fC (ns) | hit at 20 fC (ns) |
|---|---|---|---|---|
| tt | 141.8 | 16 | 7.26 | 7.13 |
| ss_cold | 208.7 | 18 | 6.95 | 6.74 |
| ss_hot | 271.2 | 16 | 8.33 | 8.07 |
| ff_hot | stops in the trim search | | | |

At ff_hot the run stops in the trim search with arm high before the strobe at codes 8, 4, 2 and 1. The same run with --schematic, and with only the discriminator as a schematic, stops in the same way at the same codes, so the cause is outside the discriminator. The walk over the mismatch samples has not been run on the extracted core.

## Earlier passes

The first pass drew this converter with 10 to 18 fF on its inner nodes and never fired. The second pass drew the push-pull converter, whose nodes were brought to 5 to 8 fF, but that converter broke the pixel's operating point and the schematic went back to the first cut's topology (see "zcd: the converter stops firing with wiring on its nodes"). Its wiring rules (tracks of the row above at the top of their channel, channels sized to their tracks, an empty track beside critical nets) are kept here.
