# arm: offset of the later stages

With both comparator inputs at vdd, the first stage can only drop about 0.1 V on its loads before the input pair leaves saturation at ff_hot, and its gain was 1.75 in arm_block at tt. The offsets of the small second stage and converter, taken from the kit mismatch parameters, then add up to about 10 mV at the pair, or 0.9 fC rms at pa, while the trim range is about 2.5 fC.

We moved both inputs one Vgs below vdd. A source follower makes that level, and the DAC became current-steering, so each unit always flows through the follower, either through the reference resistor or straight into the follower node. The follower current, and with it the reference level, then does not change with the code, and a code change does not have to wait for the pseudo-resistor to settle. The first stage now drops 0.3 V on 43k loads for a gain of about 5, and a 4 x 0.5 um input pair leaves an estimated 0.35 fC rms at pa.
