# zcd: return offset moved with the corner

The first converter after the two resistive stages was a symmetrical OTA (mirrored PMOS diodes into one output node) followed by an inverter. The comparator returns where that output crosses the inverter threshold, and the two do not track. In zcd_block the return point sat at +5.5 mV at tt and -0.5 mV at ss_cold, and with smaller mirrors at -6 mV (ss_cold) and +5 mV (ff_hot). At the 2 fC slope of 100 mV/ns every millivolt is 10 ps of walk, so the walk changed by about 100 ps between corners.

We replaced it with a two-stage converter: a five-transistor stage and a PMOS common-source stage of twice the diode width, loaded by a sink equal to the tail current. At balance the common-source gate sits at the diode voltage, so the stage trips at zero input whatever the corner. The return point then stayed within 1.5 mV of zero at tt, ss_cold and ff_hot, and the sink only conducts while the comparator is fired.
