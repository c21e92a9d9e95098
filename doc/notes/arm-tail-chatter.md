# arm: chatter on the tail from a soft reference

For one run the lowered reference level came from a 125k rppd from vdd instead of a follower. arm_block then counted 10 rising edges of arm at ss_cold and 4 at ff_hot on the 100 ns tail of a 2 fC pulse. The input pair kicks its gates through the gate-drain capacitance when its outputs swing, and on a 125k node the reference moved by up to 6 mV for a few nanoseconds, more than the 1 mV hysteresis. Each release of arm lifted the reference and fired the comparator again.

The source follower has about 6k of output resistance, and with it arm_block shows a single edge at all four corners.
