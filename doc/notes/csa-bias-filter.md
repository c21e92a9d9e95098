# CSA bias line filters

To keep the bias diode's noise out of the load, we first filtered the `nb_pa` line to the load and the steal gate through off NMOS pseudo-resistors (Vgs = 0) into 0.5 pF. The gate tunnelling current of the large load and steal devices, about 14 pA, flowed through those pseudo-resistors. It dropped 26 mV on the load gate and 48 mV on the steal gate. The supply current fell from 188 uA to 102 uA at tt, and to 50 uA with wider pseudo-resistors (`csa_block`).

We dropped the series elements. `nb_pa` and `nst` now have plain MIM bypass capacitors of 1 pF and 1.5 pF. With the 2 uA steal reference the steal copied its reference noise some 50 times over. We raised that reference to 5 uA, which cuts the ratio to about 22.
