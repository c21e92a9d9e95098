# CSA servo hold during a pulse

Without a hold the servo integrates every pulse. After 20 fC at 700 nA `pa` overshot its baseline by 9.4 mV at tt and by 7.0 to 11.1 mV over the corners (`csa_block`, `baseline_shift_mv`), which is about 1 fC and blinds the pixel to the next small charge. The integrator now holds while `arm` is high.

The block bench drives `arm` through 1 kohm with 200 ps edges. It is high over the time that `pa` spends below 1 fC in a first run with `arm` low, and the second run prints the largest distance of `pa` from its baseline after 1.5 us (`residue_mv`).

We tried three ways of holding.

- A dump device on the tail node with its gate at vss while `arm` is high, and the pair's well on the tail node. The tail stays saturated and no switch touches `og`, but the tail node fell by 0.7 to 0.9 V. That swing coupled into `og` through the drain junction of the sense device, and at ff_hot the tail node took some 300 ns to come back. The residue was 0.16 mV at tt, 0.21 mV at ss_cold and 1.59 mV at ff_hot. A long, weak dump device (0.15u by 8u) cut the swing and brought ff_hot to 0.92 mV.
- The sense input held on a 0.5 pF capacitor behind 100 kohm of rppd and a transmission gate, so the pair stays balanced during the hold. The hold was clean, but the pair integrated the pulse's tail below threshold as soon as `arm` fell. The residue was 2.2 mV at ss_cold.
- The weak dump device with the pair's well at vdd, and a release delayed by a starved pull-up on the dump gate. The tail node then no longer couples into `og`, and the hold outlasts `arm` by a few hundred ns, past most of the pulse's tail. This is the circuit we kept.

| corner | residue after 1.5 us | time over 1 fC at 20 fC | overshoot without hold |
|---|---|---|---|
| tt | 0.41 mV | 375 ns | 9.4 mV |
| ss_cold | 0.80 mV | 486 ns | 11.1 mV |
| ss_hot | 0.24 mV | 527 ns | 7.0 mV |
| ff_hot | 0.60 mV | 332 ns | 8.8 mV |

The residue left is mostly the drift of `og` while the pair is off. The mirror's gate node discharges through its diode during the hold and draws up to 1 mV from `og`, which the pair returns once the tail is back. The servo margin is unchanged, 83.8 deg at ss_cold at worst (`loops`).
