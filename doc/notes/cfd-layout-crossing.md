# Filter crossing after extraction

The filter's crossing depends on every femtofarad at lad3 and lad4, since the Elmore delay multiplies their capacitance by 15 to 17 kohm of ladder. The first layout wired the capacitor pins to the channel above the capacitor row and the spines at the right edge of the cell. The extraction gave 115 to 157 fF of wiring on lad1 to lad4, and the core_cfd bench at tt put the crossing of dp - dn at 4.33 ns, against 3.44 ns for the schematic.

The first pass wired both plates of every unit from below, put each ladder resistor under the capacitors of the node it feeds and let spines run beside their pins (first pass in the table below). For the 3:2 divider we then changed the following.

- The divider is five 34 fF units in one row (top, bottom, top, bottom, top) at the left end, beside xr1, which shares pa with it. The two coupling units stand together at the right end, next to the lad4 group, so lad4 no longer reaches across the divider.
- The last bias segment of each input chain (l = 1 um) stands in the ladder row under the units on dp and dn. dp and dn then stay in the channel under the capacitors, and the spine down to the bias rows is on biasp9 and biasn9, where it costs nothing.
- The delay-code switches stand in the ladder row under the first trim unit they switch, and the switch row is gone.
- Every channel is as wide as its tracks, and the tracks of pins from above sit at the top of their channel.

| net | first pass (fF) | now (fF) |
|---|---|---|
| lad1 | 4.6 | 4.9 |
| lad2 | 6.9 | 5.7 |
| lad3 | 12.7 | 11.0 |
| lad4 | 17.6 | 15.3 |
| dp | 19.9 | 6.8 |
| dn | 18.3 | 10.9 |

The crossing in core_cfd, from signoff run on the core configuration and core_cfd with --schematic:

| corner | schematic (ns) | extracted (ns) |
|---|---|---|
| tt | 3.43 | 3.88 |
| ss_cold | 3.08 | 3.50 |
| ss_hot | 3.80 | 4.29 |
| ff_hot | 3.81 | 4.29 |

The extraction still adds 0.42 to 0.49 ns. Dropping the wiring of single nets from the extraction at tt shows where it sits: lad4 0.17 ns, lad3 0.11 ns and the four trim switch nodes together 0.10 ns. Without the wiring on all of lad1 to lad4, dp, dn, pa and the switch nodes the bench gives 3.42 ns. Most of what is left on lad4 is to vss (10.5 of 15.3 fF), on a net that holds the bottom plates of the two coupling units and the top plates of four more.
