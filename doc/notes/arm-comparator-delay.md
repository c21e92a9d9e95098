# arm: comparator delay at small overdrive

The first arm comparator took its inputs at vdd (pseudo-resistor and reference resistor both to vdd), followed by two resistively loaded stages and a symmetrical OTA with an inverter. In arm_block at tt, arm rose 1.6 ns after pa crossed a 1 fC threshold for a 2 fC pulse, against a target of 0.6 ns.

Most of the time was in the converter. Its output node integrates a small current difference, and the inputs of the converter pair sat about 0.1 V above its tail, under the PMOS diodes, so the pair was close to triode. Wider preamplifier devices or longer mirrors made it slower, because the node capacitance grew faster than the gain. The rppd loads add about 0.1 fF per kohm at each end at 0.5 um width, so large load resistors are slow as well.

Minimum-size mirrors in the converter, 0.5 um wide load resistors and most of the remaining current in the converter tail brought the delay to 1.1 to 1.4 ns over the corners. A cross-coupled load in the converter and a fixed-sink converter were tried and were slower. The target of 0.6 ns is not met at 40 uA.
