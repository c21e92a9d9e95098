# Crossed-corner misses

`make crossed` (doc/crossed-corners.md, outside CI) runs the block benches, the whole pixel's function bench and its nominal walk at five crossed corners. Two block rows miss there, and the function bench fails at one crossing. None is mended; each stays in signoff/pending.

## The 2 fC crossing behind the filter at ff, 70 C, 1.08 V

The crossed configuration's `cfd_crossing` takes `cfd_block.crossing_2fc_ns`, the zero crossing of `zp - zn` at the post-amplifier's output, against the plan's 3.0 to 4.5 ns window for the filter. At ff_hot_lv it is 5.78 ns. Reading the bench on the cells of fa5023b (`signoff sim signoff/auccfd.toml cfd_block --corner tt`): at tt the same figure is 5.22 ns, also outside the window, while the filter's own `dp - dn` crossing is 3.90 ns. The core configuration's `cfd_crossing`, which takes the `dp - dn` crossing, is met at every corner. So most of the miss is the post-amplifier's delay inside the figure; the rest comes with the slower corner (ff devices at 1.08 V with high-resistance, high-capacitance passives). The crossed run before the chain's redesign gave 4.86 ns there. The split between filter and post-amplifier at ff_hot_lv was not measured.

Fix, not made: the crossed row should take the `dp - dn` crossing (`crossing_dpdn_ns_2f`) if the plan's window is meant for the filter, as the core configuration does. Changing the row's figure changes a check, so it is left for a review of the crossed configuration's rows against the plan.

## The post-amplifier's gain at ss, 70 C, low-resistance passives

The gain is 18.3 at ss_hot_bcs against the crossed row's 20. Both stages are resistively loaded by rppd and their tails are mirrored from a current that does not track rppd, so the gain falls with the resistors' low corner (bcs) and with gm at ss and 70 C.

At that crossing the whole pixel's function bench gives no value: with 700 nA its two 2 fC charges (6.0 and 9.0 us) raise `arm` and give no hit, while the 2.4 and 20 fC charges hit (read off its waveform record, build/signoff/crossed/spec/function/ss_hot_bcs). The lower gain leaves less 2 fC underdrive at the discriminator; the nominal walk without leakage still hits at 2 fC (511 ps of walk). The underdrive there with 700 nA was not measured.

Fix, not made: tails biased from a current set by an rppd resistor, so that gm times the load holds over the resistor corners, or a larger first-stage load with its headroom checked at 1.08 V.
