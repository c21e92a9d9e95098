# zcd: the converter stops firing with wiring on its nodes

The first drawn discriminator passed DRC and LVS but never fired in the pixel, at any charge. The cause is the circuit. In the schematic alone, 10 fF more on each inner node (on, op, an, ap and the converter's mirror nodes o1 and dd) was enough to lose every hit, and the layout had 10 to 18 fF there.

The converter is a five-transistor stage into a PMOS common-source stage with its sink. The common-source gate carries the Miller capacitance of a rail-to-rail output, and its 4 uA side currents charge it slowly. In a probe of the `zcd_block` 2 fC case at tt with 10 fF on the inner nodes, both gain stages crossed within 0.6 ns of the input passing the threshold, but the converter output never reached mid-supply before the lobe above the threshold ended.

Attempts, each in the probe at tt (hit after the bench's zero crossing, or no hit) and then in the pixel:

| converter | none | 10 fF | 20 fF | pixel operating point |
|---|---|---|---|---|
| first cut, 8 uA | 1.33 ns | no hit | no hit | converges at every corner |
| same topology, 16 uA tails, wider mirror and output device | 1.25 ns | 1.29 ns | no hit | converges (margin at ss_cold, jitter at ss_hot) |
| push-pull mirrors, 16 uA tail and second stage | 1.25 ns | 1.37 ns | 1.09 ns | fails at ss_cold and ss_hot |
| push-pull with a `.nodeset` on the filter and post-amplifier outputs | | | | margin converges at ss_cold, jitter fails at ss_hot |
| push-pull with a `.nodeset` on the discriminator's inner nodes as well | | | | jitter converges at ss_hot, margin fails at ss_cold |

The push-pull converter (every inner node a diode, the output swinging on the difference of two equal currents) took 20 fF of wiring on every inner node, but with it the pixel's operating point failed or fell back to a transient start at ss_cold and ss_hot. A fallback leaves the filter outputs at the rails, and one margin run read 47 mV of 2 fC underdrive instead of 86 mV with no error at all. We could not make every bench converge with it, so we kept the first cut's topology with 16 uA in the second stage and the converter, a mirror and output device of twice the width and the 37.5k first-stage loads. It takes 10 fF of wiring on every inner node, and the layout must keep it there. In `zcd_block` it draws 47 to 54 uA over the corners (36 uA before), the threshold is 36 to 45 mV, the return point 9 to 10 mV, and over the five samples at tt the return point spreads 6.3 mV rms and the threshold 7.7 mV rms.

The next step is a converter whose output node does not load its input through the Miller capacitance (a cascode on the common-source device), with an operating point that is decided at DC.
