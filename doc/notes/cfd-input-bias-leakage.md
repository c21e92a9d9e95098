# Input bias at ss_cold

The first filter biased dp and dn from vcm through back-to-back subthreshold PMOS pseudo-resistors. In the cfd_block bench at ss_cold, dp and dn settled at 0.04 V instead of vcm and the post-amplifier gave no output.

The gate leakage of the post-amplifier input pair is 0.1 to 0.5 pA and changes little with temperature, while the saturation current of the pseudo-resistors falls to 40 to 300 fA at ss_cold. Devices wide enough to carry the leakage there drop to about 10 Mohm at ff_hot. There is also a second stable state: with the input pair off, the cascode sources float towards vdd and the gate-drain leakage grows to 0.56 pA.

We replaced the pseudo-resistors with a 300 um PMOS per side, gate on vss and well on vdd, which stays in moderate inversion and gives 70 to 370 Mohm over the corners. The post-amplifier's return sources now deliver 1.2 uA less than the trim pair draws, so the cascode sources cannot float up. dp and dn now sit within 20 mV of vcm at every corner. Gmin and source stepping still fail at ss_cold, so the bench sets a nodeset near vcm on dp, dn and vcm.
