# Filter noise with the long bias PMOS

After the move to the long bias PMOS, the cfd_block bench at tt reported 0.41 mV rms at the filter output (post-amplifier included) over 10 kHz to 10 GHz, against 0.4 mV.

The bias devices are only some 100 Mohm, so the noise they put on dp and dn reaches well above 10 kHz, and the distributed channel adds more at high frequency than an ideal resistor of the same value.

We raised the coupling units from 60 to 85 fF and tied the well of the bias PMOS to vdd, which raises its resistance. The bench now reports 0.34 to 0.39 mV over the corners. The cost is a larger load on pa (see the filter figures).
