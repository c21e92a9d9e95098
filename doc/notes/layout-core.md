# Core layout

The filter, the post-amplifier and the zero-crossing discriminator are drawn by one Magic Tcl script each under layout/, with shared placement and wiring procedures in layout/common.tcl. Every device comes from the kit's generators (sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim). `make layout` runs the scripts in batch Magic with the kit's rc file and writes build/layout/CELL.gds, and layout/extblock.py then adds the EXTBlock layer over each rppd, which Magic leaves out of its GDS. `make plot` draws doc/core-layout.png from the three GDS files.

![core layout](../core-layout.png)

| cell | width (um) | height (um) | area in signoff (um2) |
|---|---|---|---|
| auccfd_cfd | 185.4 | 75.4 | 13982 |
| auccfd_postamp | 199.7 | 122.4 | 24452 |
| auccfd_zcd | 166.0 | 89.0 | 14768 |

## Placement and wiring

Devices stand in rows, each in its own guard ring, and the rings of a row are joined by a Metal1 rail along their bottom edges. Between the rows run channels of Metal4 tracks at 0.8 um pitch. A pin is lifted to Metal3 on a Via2 and runs straight up or down to its net's track. Nets that use several channels are joined by Metal3 spines, each at the free column nearest the middle of its pins. Tracks whose spans do not overlap share a height. The scripts name, for every pin, the channel it goes to, and the procedures check that no two stubs of different nets run side by side, since such a short is no DRC error.

Nets reached only from the row below take the bottom tracks of a channel, nets reached only from the row above the top ones, and nets reached from both sides the tracks in between. Every channel is as wide as its tracks, since the stubs cross whatever is left over. A script can name critical nets, which take the tracks nearest their pins, keep an empty track beside them (`lay::gap`) and, among the nets reached from both sides, come in a given order (`lay::order`).

Drains and sources leave from 0.4 um outside their contact, clear of the gate's stub, so a pin may leave either way when a net must stay in one channel. MIM units have a Metal5 tab from the bottom plate and a TopMetal1 strap from the top plate, each ending in a Metal4 landing outside the plate, because Via4 must keep 0.81 um from the MIM and TopVia1 1.17 um from its contacts.

Ports are labelled on their Metal4 tracks in the top cell, in the schematic's order.

## Filter

- Bottom to top: four rows of input-bias pseudo-resistors (each chain split after its third segment), the ladder row and one row of capacitors.
- The fraction divider is five equal 4.75 um units (34 fF) in one common-centroid row (top, bottom, top, bottom, top), so f = 0.6 is a ratio of units. The two 85 fF coupling units stand together next to the lad4 group. The six trim capacitors are equal 2.66 um units.
- The ladder capacitors keep their four sizes (3.33, 4.74, 2.3 and 4 um). No unit of at least 2 um (the generator's smallest) divides them within 2%, and a smaller one would leave its TopMetal1 under the 1.64 um minimum width.
- The ladder row holds the ladder resistors, each under the capacitors of its node with alternate ends up, the delay-code switches under their trim units and the last bias segment of each input chain under the units on dp and dn.

## Post-amplifier

- Bottom to top: tails and bias sinks, the PMOS sources, the pairs and cascodes, the resistors with the first filter segments and the neutralising and vcm capacitors, one row per side of the loop filter and the four filter capacitor units.
- The second stage and the cascodes send their drains up, and the loads stand right over them, so mid_p, mid_n, zp and zn stay in one channel. Only the second pair's gates share that channel, and mid_p and mid_n take the tracks next to the pairs with zn and zp above them.
- The first and second stage pairs, the cascodes and the offset-correction pair are each common-centroid (ABBA) with half-width fingers. Shorted dummies close the row at both ends.
- Every finger has the schematic's width, because the mirror ratios hold only at equal finger widths.
- The loads are two series halves each, interdigitated p, n, p, n, with the joint up and both ends down. The bias resistors are four pieces each.
- Each filter row sits in its own wells, tied by the row's rail to its own end of the filter.
- The settling window's logic shares the rows of the tails and the PMOS sources, its pins all in the channel between them. Its two switches stand beside the first filter segments in wells tied to their own ends of the filter, and their gates are wired from the channel below, where no filter net runs (a `settle_b` track beside `filt_n` in the channel above left 0.4 mV on the filter at the end of each window).

## Discriminator

- One row holds the signal path: the first-stage loads (72 um, four 17.85 um pieces each), the signal pair inside the threshold pair between shorted dummies, the second stage, its loads (24 um, two pieces each), the converter pair, the diode and mirror, the output device, the sink, both buffers and the hit gate. on, op, an, ap, o1, dd, cmp, trigb, hitb and hit then never leave the channel under it.
- The seen gate stands over the buffers with its pins in the channel above, and the threshold divider, whose 120k resistor is ten pieces, stands on top.
- The sink and the converter tail are single 9.6 um fingers of the same geometry.
- Resistor bodies sit in n-wells on vdd, as in the schematic.

## Resistors in pieces

A resistor split into pieces has extra heads, 70 ohm each. The pieces are shortened to make up for most of it, but LVS compares the merged length within 1%, so the shortening stops there. The first split of xcres into four pieces was 1.06% short and failed LVS, and the pieces are now 19.275 um (0.77% short, 112 ohm high on 40 kohm).

## Results

DRC and LVS are clean on all three cells, and the planted tail-finger fault moves the gain to 29.7 to 33.8, outside its row (signoff run on the core configuration). The rows on each block alone, from the same run, and the schematic from the same benches with --schematic:

| row | tt | ss_cold | ss_hot | ff_hot | limits |
|---|---|---|---|---|---|
| cfd_crossing (ns) | 3.88 | 3.50 | 4.29 | 4.29 | 3.0 to 4.5 |
| schematic | 3.43 | 3.08 | 3.80 | 3.81 | |
| postamp_gain | 25.26 | 25.46 | 24.18 | 26.00 | 22 to 29 |
| schematic | 25.61 | 25.77 | 24.37 | 26.40 | |
| zcd_delay (ps) | 1615 | 1597 | 1653 | 1584 | at most 1700 |
| schematic | 1253 | 1366 | 1375 | 1193 | |

A threshold-pair fault tried while drawing (the pair's gates swapped in schematic and layout), applied in a copy of the project and built with make layout, moved the zcd_block threshold at tt to -39.6 mV on the extraction, against 40.0 mV without it (signoff sim of zcd_block at tt with --samples 0). The planted circuit fault is now the threshold resistor at the wrong length, whose zcd_block run completes at every corner. Without a fault the same run gives a return point of 9.0 mV and a first hit at 84.5 mV of underdrive, against 67.8 mV on the schematic.

The postamp_block bench at tt gives 170 MHz of bandwidth on the extraction against 243 MHz on the schematic (131 MHz in the first pass).

In the pixel, with the extracted core in place of the three schematics, from signoff sim on the pixel configuration (jitter at tt and ss_hot, walk at tt with --samples 0) and the same runs with --schematic:

| bench | extracted core | schematics | limit |
|---|---|---|---|
| jitter at tt (ps) | 123.0 | 111.0 | at most 150 |
| jitter at ss_hot (ps) | 157.5 | 139.6 | at most 150 |
| walk at tt, no mismatch samples (ps) | 141.8 | 57.3 | at most 800 |
| crossing at 2 fC, walk at tt (ns) | 5.40 | 4.36 | |

The jitter bench puts the crossing at 5.39 ns at tt against 4.35 ns on the schematics, and the filter's slope there at 1.99 against 2.69 mV/ns. Of that 1 ns, about 0.45 ns is the filter's ladder wiring and most of the rest the post-amplifier's delay (1426 against 1035 ps in postamp_block). The notes "Filter crossing after extraction", "Post-amplifier after extraction" and "Discriminator after extraction" give the steps and what is left.

## What was hard

- The generator's Metal2 on short contacts is under the minimum area, and a gate contact at one end only brings pSD too close to the gate. Every device therefore has contacts at both gate ends and gets Metal2 patches at its pins, and short narrow devices get their drain Via1 from the script.
- Long spines and tracks put 100 fF or more on single nets and coupled the post-amplifier's outputs back to its first stage. Placing spines beside their pins and sharing tracks cut that to a few femtofarads on most nets.
- Channels sized for the worst case left every stub of the row above 5 to 10 um long, which was most of the wiring on the discriminator's nodes.
- The discriminator's nodes tolerate a few femtofarads each. At ss_hot the extracted cell fired only once the seen gate left the long track of the logic, and it keeps 47 ps to its limit.
