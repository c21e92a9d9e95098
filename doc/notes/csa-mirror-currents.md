# CSA mirror currents

In the first sizing the replica sink and the steal reference were scaled copies at l = 1u and l = 0.13u, sized by width ratio alone. At tt the supply current came out at 274 uA instead of about 195 uA (`csa_block` operating point). The steal drew 184 uA and the replica 12.5 uA. The cause was drain-voltage dependence. The bias diode sits at 0.32 V while the copies see 0.7 to 1.05 V, and the short PMOS sources gated from the replica at l = 0.13u picked up strong DIBL.

We gave the replica its own cascode at the density of the main cascode, so the replica's drain sits where the input device's drain sits. The steal and load-cascode references now copy the `vcp` diode at l = 0.8u, and the widths were trimmed in simulation. At tt the input device now carries 183 uA, the steal 112 uA and the load 70 uA, for 203 uA from vdd. The steal is not a true copy of the bias, so the supply current runs from 190 uA at ss_hot to 211 uA at ff_hot.
