# Pixel operating point

The first walk run of the whole pixel at tt lost most trim trials. The operating point failed for some threshold codes (2, 8, 12, 23 in a sweep of all 32), and for code 8 Newton settled in a false state with `dp` at 0.57 V, the post-amplifier saturated and `arm` high. The last iterate held NaN on every node. The pixel has several nodes held only by MOS pseudo-resistors of 100 Mohm to 1 Gohm (filter outputs, arming input, servo integrator), and gmin stepping from the default 1e-12 S lets them wander far enough for a model evaluation to return NaN.

With `rshunt=1e12` and `gmin=1e-15` all 32 codes converged, but the function bench still failed. Its trim logic puts XSPICE bridges and d_cosim into the circuit, and with them present every stepping method of the transient operating point failed; the same netlist with plain sources on the threshold pins converged. With `rshunt=1e11` the function bench converges at tt, so every simulation in `signoff/auccfd.toml` now sets `rshunt=1e11 gmin=1e-15`.

The shunt draws at most 13 pA from a node. That moves the filter outputs by about 2.4 mV in common mode (both sides alike), the arming input by about 0.7 mV, which the trim removes, and loads the servo integrator to a DC gain of about 15000. The smallest designed current is the 10 nA servo tail. The shunt's thermal noise current at the input is 300 times below that of the 1.2 Mohm reset.

With a push-pull converter tried in the discriminator (see the note on the converter and wiring) the operating point at ss_cold failed again. In the margin bench the transient's own operating point fell back to a transient start and left the filter outputs 1.08 V apart, so the 2 fC underdrive read 47 mV instead of 86 mV. A `.nodeset` in the bench harness that starts the filter outputs near 0.56 vdd and the post-amplifier outputs near vdd - 0.42 V fixed that bench but not every other one, and that converter was not kept. The `.nodeset` stays: with the first cut's converter the margin bench gives 3.67 sigma at ss_cold and jitter 144 ps at ss_hot, as without it.

## The merged pixel at ss_hot

With the NMOS reset, the faster post-amplifier and the new settling window together, the operating point at ss_hot with no leakage failed after gmin and source stepping, and ngspice's fallback left `zp` at 0.36 V and `zn` at 0.95 V. The noise analysis takes that state as it is: the jitter bench once gave 28.7 ps (1.77 mV of noise at the discriminator input instead of about 9 mV) while its transient, which recovered before the charge, gave a normal slope. The same cause gave the offset loop 28.9 degrees at ss_hot and left two walk samples' trim trials resting fired at one code between two quiet ones (clean-clone run of e0bc04d).

- Detection: the jitter, enc and margin benches write the operating point that their `.noise` takes (an `op` just before it) and the post fails when the transient starts more than 2 mV away. This is what turned the false 28.7 ps into a failure.
- Fix for now: `.nodeset` guesses on the offset loop's filter nodes and on the first stage's outputs (`benches/harness.inc`, `benches/loads.inc`). On a copy of the failing deck a guess on either the servo integrator or the first stage's outputs gave the right state. In single runs afterwards jitter at ss_hot came to 144.7 ps, the offset loop to 89.9 degrees and walk tt and ff_hot sample 2 to 30.7 and 51.5 ps. The guess is sensitive: with the first stage's outputs at vdd - 0.36 V the jitter operating point failed outright, at vdd - 0.38 V it holds. The cause in the circuit, which state the post-amplifier and discriminator can latch into with the supply stepped, is not found.

In the clean-clone run of fa5023b, with the guesses in every pixel bench and in the model's decks, each noise bench's operating point matched the start of its transient at every corner (the post fails otherwise), the offset loop's margin at ss_hot is 89.9 degrees, and every walk sample's trim ended on a valid code. The guesses stand in for a cure in the circuit, which is still not found. Timings of the operating points and a trial of source stepping alone are in doc/notes/bench-time-steps.md.
