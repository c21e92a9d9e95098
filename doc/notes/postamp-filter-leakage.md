# Offset loop filter and gate leakage

The first offset loop filter used back-to-back subthreshold PMOS pseudo-resistors into the trim pair's gates. In the postamp_block bench the filter nodes sat 170 mV below the outputs at tt. Wider pseudo-resistors still left them 30 to 70 mV low at ss_cold, where the trim tail went into triode and the postamp_loop bench showed a loop gain of 9.3.

The trim pair's gate leakage is larger than what the pseudo-resistors carry at low temperature, the same effect as at the filter inputs.

We replaced them with a 100 um PMOS per side, gate on the replica tail node, which gives 18 to 75 Mohm over the corners. The trim pair went to 12 um at 12 uA a side. The postamp_loop bench now shows a loop gain of 23 to 25, a crossing of 6 to 44 kHz and 84 to 89 degrees of phase margin.
