# Core layout

The filter, the post-amplifier and the zero-crossing discriminator are drawn by one Magic Tcl script each under layout/, with shared placement and wiring procedures in layout/common.tcl. Every device comes from the kit's generators (sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim). `make layout` runs the scripts in batch Magic with the kit's rc file and writes build/layout/CELL.gds, and layout/extblock.py then adds the EXTBlock layer over each rppd, which Magic leaves out of its GDS. `make plot` draws doc/core-layout.png from the three GDS files.

![core layout](../core-layout.png)

| cell | width (um) | height (um) | area in signoff (um2) |
|---|---|---|---|
| auccfd_cfd | 185.8 | 106.4 | 19768 |
| auccfd_postamp | 199.7 | 145.6 | 29085 |
| auccfd_zcd | 145.6 | 156.1 | 22719 |

## Placement and wiring

Devices stand in rows, each in its own guard ring, and the rings of a row are joined by a Metal1 rail along their bottom edges. Between the rows run channels of Metal4 tracks at 0.8 um pitch. A pin is lifted to Metal3 on a Via2 and runs straight up or down to its net's track. Nets that use several channels are joined by Metal3 spines, each at the free column nearest the middle of its pins. Tracks whose spans do not overlap share a height, and an empty track separates the nets of the row below from those of the row above. The scripts name, for every pin, the channel it goes to; the procedures check that no two stubs of different nets run side by side, since such a short is no DRC error.

Drains and sources leave from 0.4 um outside their contact, clear of the gate's stub, so a pin may leave either way when a net must stay in one channel. MIM units have a Metal5 tab from the bottom plate and a TopMetal1 strap from the top plate, each ending in a Metal4 landing outside the plate, because Via4 must keep 0.81 um from the MIM and TopVia1 1.17 um from its contacts.

Ports are labelled on their Metal4 tracks in the top cell, in the schematic's order.

## Filter

- Bottom to top: four rows of input-bias pseudo-resistors (each chain split after its third segment), the delay-code switches, the ladder resistors and one row of capacitors.
- The fraction divider is four equal 7.5 um units in one common-centroid row (coupling, top, bottom, coupling), so the fraction is a ratio of units. The six trim capacitors are equal 2.66 um units.
- The ladder capacitors keep their four sizes. No unit of at least 2 um (the generator's smallest) divides 17, 34, 30 and 47 fF within 2%, and a smaller one would leave its TopMetal1 under the 1.64 um minimum width.
- Each ladder resistor sits under the capacitors of its node, with alternate ends up, so lad2, lad4 and pa stay in the channel under the capacitors.

## Post-amplifier

- Bottom to top: tails and bias sinks, the pairs and cascodes, the resistors with the neutralising and vcm capacitors, the PMOS sources, one row per side of the loop filter and the four filter capacitor units.
- The second stage and the cascodes send their drains up, and the loads stand right over them, so mid_p, mid_n, zp and zn stay in one channel.
- The first and second stage pairs, the cascodes and the offset-correction pair are each common-centroid (ABBA) with half-width fingers. Shorted dummies close the row at both ends.
- Every finger has the schematic's width; the mirror ratios hold only at equal finger widths.
- The loads are two series halves each, interdigitated p, n, p, n, with the joint up and both ends down. The bias resistors are four pieces each.
- Each filter row sits in its own wells, tied by the row's rail to its own end of the filter.

## Discriminator

- One row holds the signal path: the first-stage loads (72 um, four 17.85 um pieces each), the signal and threshold pairs as two common-centroid quads of half-width fingers between shorted dummies, the second stage, its loads, the converter pair, the mirror and the output stage. on, op, an, ap, o1 and dd then never leave the channel under it.
- Above it stand the mux and logic PMOS, the logic NMOS and the threshold divider, whose 120k resistor is ten pieces.
- Resistor bodies sit in n-wells on vdd, as in the schematic.

## Resistors in pieces

A resistor split into pieces has extra heads, 70 ohm each. The pieces are shortened to make up for most of it, but LVS compares the merged length within 1%, so the shortening stops there. The first split of xcres into four pieces was 1.06% short and failed LVS; the pieces are now 19.275 um (0.77% short, 112 ohm high on 40 kohm).

## Results

DRC and LVS are clean on all three cells, and the planted tail-finger fault moves the gain to 29.8 to 34.1, outside its row at every corner. The rows on each block alone, from signoff run on the core configuration:

| row | tt | ss_cold | ss_hot | ff_hot | limits |
|---|---|---|---|---|---|
| cfd_crossing (ns) | 3.97 | 3.56 | 4.42 | 4.43 | 3.0 to 4.5 |
| postamp_gain | 25.48 | 25.69 | 24.26 | 26.21 | 22 to 29 |
| zcd_delay (ps) | no hit | no hit | no hit | no hit | at most 1700 |

The schematic gives 3.07 to 3.84 ns, 24.4 to 26.4 and 1390 to 1520 ps.

In the pixel at tt, the walk bench (no mismatch samples) gave 36.9 ps of walk on the schematics. With the extracted filter and post-amplifier and the schematic discriminator it gave 18.3 ps, the hit at 7.11 ns against 5.75 ns and the crossing at 5.73 ns against 4.38 ns. With the extracted discriminator too, no charge gives a hit. The jitter bench on the extracted core gave 149.7 ps against 119.9 ps on the schematics, with the filter's slope at 1.89 mV/ns against 2.90 mV/ns, because the crossing comes 1.3 ns later on the falling part of the pulse. The wiring capacitance that moves the filter's crossing and stops the discriminator is described in the notes "Filter crossing after extraction" and "Discriminator after extraction".

## What was hard

- The generator's Metal2 on short contacts is under the minimum area, and a gate contact at one end only brings pSD too close to the gate. Every device therefore has contacts at both gate ends and gets Metal2 patches at its pins; short narrow devices get their drain Via1 from the script.
- Long spines and tracks put 100 fF or more on single nets and coupled the post-amplifier's outputs back to its first stage. Placing spines beside their pins and sharing tracks cut that to a few femtofarads on most nets.
- The discriminator's mirror nodes tolerate less than 10 fF, which this style of wiring cannot reach.
