# arm: headroom at ss_cold with diode loads

The first version of the lowered input level used PMOS diode loads with cross-coupled devices at 0.75 of the diode width. At ss_cold the diodes drop 0.55 to 0.64 V, which left the input pair about 0.1 V of drain-source voltage and the converter tail almost none. arm_block at ss_cold printed 19.5 uA instead of about 35 uA and a threshold of 1.02 fC at code 0.

Resistive loads fix the drop at 0.3 V within the rppd tolerance, independent of the PMOS threshold. The input pair and the converter tail then keep at least 0.17 V at every corner, and the block draws 31 to 39 uA.
