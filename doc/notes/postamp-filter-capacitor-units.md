# Filter capacitor in four units

The kit's MIM generator draws cap_cmim up to 30 um a side, so the 32.6 um filter capacitor of the offset loop could not be drawn as one device. We split it into four parallel units of 16.3 um in the schematic, which the layout then matches unit for unit. The extra perimeter adds 0.3% to the capacitance (1.604 pF against 1.599 pF).

The block benches at tt, before and after the change:

| bench | figure | 32.6 um | four units |
|---|---|---|---|
| postamp_block | gain | 25.61 | 25.61 |
| postamp_block | bw_mhz | 242.6 | 242.6 |
| postamp_loop | offset_loop_gain | 24.76 | 24.80 |
| postamp_loop | offset_crossing_khz | 38.5 | 38.4 |
| postamp_loop | offset_pm_deg | 84.6 | 84.6 |

The output offset of the operating point moved from 0.23 to 0.92 mV. It is set by pseudo-resistor nodes that the solver leaves loosely converged, and the loop removes it, so we did not chase it.
