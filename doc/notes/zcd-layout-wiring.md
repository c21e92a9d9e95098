# Discriminator after extraction

The extracted discriminator does not fire on the 2 fC shape of the core_zcd bench (105 mV of underdrive held for 0.3 ns, returning at 0.1 V/ns) at any corner. The schematic fires after 1340 to 1480 ps (1390 to 1520 ps since its first-stage loads grew to 72 um). Its DC transfer is unchanged by the layout: a DC sweep at tt gave the same on - op within 0.5 mV at 0, 50 and 105 mV of input.

The cause is the wiring capacitance on the high-impedance nodes of the signal path. The schematic alone, with capacitors to ground added in the core_zcd bench at tt, gave:

| added to on, op, an, ap, o1, dd | delay |
|---|---|
| 5 fF each | 1453 ps |
| 10 fF each | no hit |
| 15 fF on on and op only | 1505 ps |
| 15 fF on an and ap only | 1547 ps |
| 15 fF on o1 and dd only | no hit |

The mirror nodes o1 and dd carry 0.5 um PMOS that share the converter's 8 uA tail, and a few femtofarads there decide the return. Three layouts were tried, each with the core_zcd bench at tt on its extraction.

1. Rows by function (tails, pairs, logic, resistors), every net in shared channels. on had 39 fF, cmp 29 fF with 11 fF of it to on. No hit; the first stage reached -34 mV against -77 mV in the schematic.
2. The signal path in one row with its loads, the mirror and the converter pair, logic rows above, loads in four pieces beside the pairs. on 22 fF, o1 13 fF, dd 12 fF. No hit.
3. As 2, with the converter pair beside the mirror and the signal-path nets on the tracks nearest their pins. on 17.8 fF, op 18.5 fF, o1 10.5 fF, dd 10.1 fF, cmp 12.9 fF. No hit.

The first-stage loads have since grown from 48 to 72 um for offset, which puts 37.5k on on and op and makes them slower still; the extraction of that version fails the same way.

What is left on o1 and dd is spread out: 3.8 and 4.0 fF to vdd, and 1.5 to 1.8 fF each to dd or o1, cmp and ap or an. The discriminator needs more current in its converter stage or a larger mirror, so that 10 to 20 fF of wiring costs a fraction of its delay. Its schematic is being resized for offset, and that change is the place for it; the layout follows the netlist.
