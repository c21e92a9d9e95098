# zcd: the converter stopped firing with wiring on its nodes

The first drawn discriminator passed DRC and LVS but never fired in the pixel, at any charge. The cause was the circuit. In the schematic alone, 10 fF more on each inner node (on, op, an, ap and the converter's mirror nodes) was enough to lose every hit, and the layout had 10 to 18 fF there.

The converter was a five-transistor stage into a PMOS common-source stage with its sink. The common-source gate carries the Miller capacitance of a rail-to-rail output, and its 4 uA side currents charge it slowly. In a probe of the `zcd_block` 2 fC case at tt with 10 fF on the inner nodes, both gain stages crossed within 0.6 ns of the input passing the threshold, but the converter output never reached mid-supply before the lobe ended.

We replaced it with a push-pull mirror converter. Both pair drains are PMOS diodes, one mirrored straight to the output as the pull-up, the other through an NMOS mirror as the pull-down. Every inner node is then a diode node, and the output swings on the difference of two equal currents. The converter tail went from 8 to 16 uA, and the second stage from 8 to 16 uA on 12.5k loads.

| inner-node wiring (probe, tt) | first cut | push-pull, 16 uA |
|---|---|---|
| none | hit 1.33 ns after the crossing | 1.25 ns |
| 10 fF | no hit | 1.37 ns |
| 20 fF | no hit | 1.09 ns |
| 30 fF | no hit | no hit |

Mirrors of minimum length gave the fastest converter but let the supply pull the trip point, from 2.5 mV of return at ss_cold to 16.5 mV at ff_hot. Mirrors of 0.26 um kept most of the speed. In `zcd_block` the block now draws 62 to 72 uA over the corners (36 uA before), the threshold is 34 to 53 mV and the return point 8 to 17 mV. Over the five samples at tt the return point spreads 5.8 mV rms and the threshold 7.3 mV rms. In the pixel without mismatch the walk is 111 ps at tt and 55 ps at ff_hot (`walk`, schematic).
