# CSA servo hold during a pulse

Without a hold the servo integrates every pulse. After 20 fC at 700 nA `pa` overshot its baseline by 9.4 mV at tt and by 7.0 to 11.1 mV over the corners (`csa_block`, `baseline_shift_mv`). That is about 1 fC, and it blinds the pixel to the next small charge. The integrator now holds while `arm` is high and for about 200 ns after it falls.

## Circuit

A weak PMOS (0.15u by 8u) on the tail node with its gate at vss takes the whole 10 nA tail during a hold. The tail stays saturated, the tail node drops by about 0.5 V and both pair devices are cut off, even with `pa` 250 mV below the replica level. No switch touches `og`. The pair's well sits at vdd, so the drop does not couple into `og` through the drain junction.

The hold ends when both `arm` and `late` are low. `late` is pulled up while `arm` is high and runs down through a 10 nA copy of `ib_fb` afterwards. The hold then also covers the tail of the pulse below threshold, which would otherwise leave 1 to 2 mV at ss_cold.

`arm` reaches the hold logic through a 24 fF capacitor. During a hold `og` has no DC path, and with `arm` wired straight to an inverter the operating point of the whole pixel failed in the enc and function benches (gmin and source stepping both failed at tt). Through the capacitor the operating point never sees a hold.

## Figures

The block bench drives `arm` through 1 kohm with 200 ps edges. It is high over the time that `pa` spends below 1 fC in a first run with `arm` low. The second run prints the largest distance of `pa` from its baseline after 1.5 us (`residue_mv`).

| corner | residue after 1.5 us | time over 1 fC at 20 fC | overshoot without hold |
|---|---|---|---|
| tt | 0.31 mV | 377 ns | 9.4 mV |
| ss_cold | 0.49 mV | 488 ns | 11.1 mV |
| ss_hot | 0.11 mV | 530 ns | 7.0 mV |
| ff_hot | 0.65 mV | 334 ns | 8.8 mV |

What is left comes mostly from the mirror. Its gate node discharges through the diode during a hold and draws up to 1.1 mV from `og` at ff_hot. The pair returns that charge once the tail is back, but the servo takes over before it is all back.

## What we tried first

- A dump device of 1u by 1u with the pair's well on the tail node and no delay. The tail node fell by 0.9 V and coupled into `og`. The residue was 0.16 mV at tt and 1.59 mV at ff_hot.
- The same with a weak dump device, the well at vdd and no delay. It came to 0.75 mV at tt and 1.5 mV at ss_cold, where the pulse's tail below threshold was integrated after the release.
- The sense input held on 0.5 pF behind 100 kohm of rppd and a transmission gate. The pair stays balanced during the hold, but it integrated the tail after the release, 2.2 mV at ss_cold.
- A starved pull-up on the dump gate for the delay. It worked in the block bench, but a weak node that holds the servo makes the pixel's operating point fail.
- A capacitor on the tail node for a slow release. The residue moved between 0.2 and 2.2 mV with its size and corner, so it was not kept.

The hold kicks about 0.36 mV into `pa` for under a nanosecond as the tail node drops, through the pair's gate capacitance to `pa` and to the replica level. A 1u by 1u pair kicked 0.59 mV. A slow pull-down that spreads the drop over 20 ns halved the kick, but the pair then integrated the start of the pulse and the residue at ff_hot rose to 1.5 mV.
