# arm: arming lead at ss_cold

The first cut's walk bench without mismatch gave an arming lead of 0.46 ns at ss_cold, below the 0.5 ns that a 2 fC charge needs, with 1.10 ns at tt and 1.28 ns at ff_hot. At ss_cold the zero crossing comes earliest (4.02 ns after the charge starts), pa passes 1 fC at 1.48 ns, and arm rose 2.07 ns later, because the overdrive grows slowly while pa is still rising.

To compare changes we replayed the pixel's pa waveform at 2 fC from the ss_cold walk run into the arm block, with the DAC unit current set so that the threshold was exactly 1 fC, and read the rise of arm.

| change | arm rises at | block current at tt |
|---|---|---|
| 6u/0.5u input pair, converter tail 7.2u (14 uA first stage) | 3.62 ns | 47 uA |
| first stage 22 uA into 30k | 3.55 ns | 55 uA |
| converter pair 2u/0.13u instead of 2u/0.26u | 3.47 ns | 55 uA |
| first inverter nmos 0.6u | 3.46 ns | 56 uA |

The gate capacitance on the first stage's outputs decides most of the delay. An 8u/0.5u input pair added 100 ps and a 4u/0.75u pair 80 ps against the 6u/0.5u pair, and a 4u/0.26u converter pair about 250 ps. Moving the first inverter's trip lower or making the output inverter stronger did not help. The converter tail buys about 20 ps per uA, which we did not spend further.

With the final cell the walk bench gave leads of 0.67 to 0.90 ns over the five samples at ss_cold (see the trim range note for all corners). The block now takes 56 uA at tt, against the plan's 40 uA.
