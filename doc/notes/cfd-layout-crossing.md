# Filter crossing after extraction

The filter's crossing depends on every femtofarad at lad3 and lad4, since the Elmore delay multiplies their capacitance by 15 to 17 kohm of ladder. The first layout wired the capacitor pins to the channel above the capacitor row and the spines at the right edge of the cell. The extraction gave 115 to 157 fF of wiring on lad1 to lad4, and the core_cfd bench at tt put the crossing of dp - dn at 4.33 ns, against 3.44 ns for the schematic.

We wired both plates of every unit from below, put each ladder resistor under the capacitors of the node it feeds and let spines run beside their pins. The wiring is now 4.6, 7.1, 12.4 and 19.8 fF on lad1 to lad4. Most of what is left on lad4 is the track that reaches both coupling units of the common-centroid divider.

| corner | schematic (ns) | extracted (ns) |
|---|---|---|
| tt | 3.44 | 3.97 |
| ss_cold | 3.07 | 3.56 |
| ss_hot | 3.83 | 4.42 |
| ff_hot | 3.84 | 4.43 |

All four stay inside the 3.0 to 4.5 ns window, with 70 ps to spare at the hot corners. Delay code 0 takes out two trim units on each of the last two nodes, about 0.5 ns, if the window must be reopened there.
