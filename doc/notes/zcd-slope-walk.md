# zcd: slope-dependent lag

With the return offset fixed, zcd_block still showed the 20 fC case firing 164 to 195 ps earlier than the 2 fC case (ss_cold, tt, ff_hot). The stages lag a slow ramp by their full time constant, while a saturated stage that re-enters its linear range on a fast ramp lags less, and the input capacitance drops when the first stage is saturated. Raising the converter tail to 16 uA made the comparator faster but took the block to 48 to 50 uA and moved the return point at ss_hot to 16 mV, so we went back to 8 uA.

The fix is a return tap 8 mV below the threshold pair's reference: when fired, the mux connects the threshold pair to this tap instead of to a balanced gate. The comparator returns 8 mV before the zero crossing, which is 80 ps early at 100 mV/ns and 8 ps at 1 V/ns, and cancels most of the lag difference. The difference is now -44 to -108 ps at all four corners. The tap is part of the threshold divider, so it follows the threshold over corners.
