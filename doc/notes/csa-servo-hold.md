# CSA servo hold during a pulse

Without a hold the servo integrates every pulse. After 20 fC at 700 nA `pa` overshot its baseline by 9.4 mV at tt and by 7.0 to 11.1 mV over the corners (`csa_block`, `baseline_shift_mv`). That is about 1 fC, and it blinds the pixel to the next small charge. The integrator now holds while `arm` is high and for about 200 ns after it falls.

## Circuit

A weak PMOS (0.15u by 8u) on the tail node with its gate low takes the whole 10 nA tail during a hold. The tail stays saturated, the tail node drops by about 0.5 V and both pair devices are cut off, even with `pa` 250 mV below the replica level. No switch touches `og`. The pair's well sits at vdd, so the drop does not couple into `og` through the drain junction.

The hold ends when both `arm` and `late` are low. `late` is pulled up while `arm` is high and runs down afterwards through a long NMOS into 1 pF. The hold then also covers the tail of the pulse below threshold, which would otherwise be integrated and leave 1 to 2 mV at ss_cold.

The dump gate falls through a 4u long pull-down, so the tail node drops over some 10 ns. A faster drop kicked 0.36 to 0.6 mV into `pa` through the pair's gate capacitance and the replica level, and cost 1 ps of jitter at tt (120.7 against 119.7 ps).

## Operating point

During a hold `og` has no DC path. Any node that can hold the servo while the operating point is being solved therefore breaks the solve, and gmin stepping pulls every weak node toward a hold. We met this three times.

- With `arm` wired straight to the hold logic, the operating point of the whole pixel failed in the enc and function benches at tt (gmin and source stepping both failed).
- A starved pull-up on the dump gate, and later a `late` node discharged by a 10 nA copy of `ib_fb`, failed the same way.
- A `late` node discharged through a 20u long NMOS failed the servo loop bench at ss_cold, with `arm` tied low.

`arm` now reaches the logic through a 24 fF capacitor with an off NMOS to vss, so the logic sees no `arm` at DC. `late` runs down through an 8u long NMOS with its gate at vdd. With both, every bench below found its operating point.

## Figures

The block bench drives `arm` through 1 kohm with 200 ps edges. It is high over the time that `pa` spends below 1 fC in a first run with `arm` low. The second run prints the largest distance of `pa` from its baseline after 1.5 us (`residue_mv`).

| corner | residue after 1.5 us | time over 1 fC at 20 fC | overshoot without hold |
|---|---|---|---|
| tt | 0.33 mV | 377 ns | 9.4 mV |
| ss_cold | 0.65 mV | 488 ns | 11.1 mV |
| ss_hot | 0.24 mV | 530 ns | 7.0 mV |
| ff_hot | 0.77 mV | 334 ns | 8.8 mV |

The servo loop keeps 84.1 deg of margin at ss_cold and 85.4 to 86.5 deg elsewhere over 0 to 700 nA (`loops`).

What is left comes mostly from the mirror. Its gate node discharges through the diode during a hold and draws up to 1.1 mV from `og` at ff_hot. The pair returns that charge once the tail is back, but the servo takes over before it is all back.

## What we tried first

- A dump device of 1u by 1u with the pair's well on the tail node and no delay. The tail node fell by 0.9 V and coupled into `og`. The residue was 0.16 mV at tt and 1.59 mV at ff_hot.
- The same with a weak dump device, the well at vdd and no delay. It came to 0.75 mV at tt and 1.5 mV at ss_cold, where the pulse's tail below threshold was integrated after the release.
- The sense input held on 0.5 pF behind 100 kohm of rppd and a transmission gate. The pair stays balanced during the hold, but it integrated the tail after the release, 2.2 mV at ss_cold.
- A capacitor on the tail node for a slow release. The residue moved between 0.2 and 2.2 mV with its size and corner, so it was not kept.

## In the pixel

We ran the whole pixel at tt from the leakwalk deck with 700 nA, the trim code fixed at 11, 20 fC at 10 ns and 2 fC at 1.51 us. Just before the second charge `pa` sat 0.34 mV above its baseline, against 6.25 mV with the first cut. Arming came 0.33 ns later than for an isolated 2 fC charge. The hit still came 1.27 ns late (1.51 ns with the first cut), so the rest of that delay arises after `pa`, in the filter, the post-amplifier's offset loop or the zero-crossing discriminator.
