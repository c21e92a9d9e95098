# arm: switched hysteresis and the pixel's operating point

With the new DAC (signal input resting nine units down, 18k reference resistor, cascoded units), the walk bench without mismatch at ss_cold stopped in its fifth trim trial with "Transient op failed, timestep too small". The arm block alone had converged at every corner.

We ran the operating point of the whole pixel at ss_cold for 13 codes from 0 to 31, one after another as the trim search does.

- The first cut converged at every code by dynamic gmin stepping.
- With the new DAC, most codes needed source stepping, codes 12 and 18 fell back to a transient operating point, and one code failed outright. A transient operating point is not harmless here, because one of them left the coupled input 150 mV low with arm high, which a trim trial reads as fired.
- Doubling the reference resistor alone, on the first cut's DAC, already made most codes need source stepping. Removing the cascodes, the cascode bias or the rest level did not clear it.
- With the hysteresis steering switches held in one position, every code converged by dynamic gmin stepping.

The hysteresis switches close a DC loop from arm back to the reference input. Along gmin and source stepping the comparator passes through the fired state, and with the loop it can hold there until the branch ends, so the continuation fails. A larger step across the reference resistor makes the loop stronger, which is why the 18k resistor brought the failures out.

The hysteresis is now a charge step. armb drives a 2.2 fF, 37.5 fF, 2.2 fF MIM divider into the coupled input, so firing moves the input down by about 0.9 mV and release moves it back. The step holds for the coupling time constant of 5.8 us, well beyond the 1 us that a 20 fC pulse spends over threshold, and it leaves no DC loop. With it, all 13 codes converged by dynamic gmin stepping. arm_block reads the hysteresis at the comparator input as 0.14 fC at tt and 0.23 fC at ss_cold, with a single arm edge on the 300 ns tail at 2 fC.
