# Behavioural model: fit and comparison

The Verilog-A model (models/auccfd_pixel.va, compiled by OpenVAF in `make model`) follows the chain's equations with continuous-time contributions only. The `model` bench fits it at each corner from transistor runs of its own and compares it with the whole pixel at 2.4 fC.

## What each parameter comes from

| part | model | fitted on |
|---|---|---|
| preamplifier | charge with the reset's decay, two rise lags, gain in V/fC | the whole pixel's `pa` at 2.4 fC (the preamplifier with its real loads) |
| filter | prompt share of `pa` minus a delayed share through four equal lags | the core alone (filter, post-amplifier, discriminator) driven by the fitted preamplifier pulse, 2.4 fC |
| post-amplifier | gain, tanh limit, two lags | the same run (gain and lags), and the 20 fC run for the limit |
| discriminator | firing and return levels, input width and a lag | a slow ramp of the block alone (levels), then the core's hits at 2.4 and 20 fC |
| arming | offset and one step a bit, delay | the block alone at codes 14 and 28 (static ramps; the yield bench takes six codes for each bit's own step), the pixel's arming edge |

The reference is the whole pixel at 2.4 fC, at the code nearest 1 fC from below. With the discriminator fitted on the core's two hits, the model times the pixel within 9 to 21 ps over the corners (model.dt_ps in the CI run of commit 5671827), and the core's walk between 2.4 and 20 fC within 6 ps.

## Failures met

- **Fits that did not move.** With times in seconds beside gains near one, least squares stopped at its first guess (the filter's shares stayed at 0.55 and 0.9, 1.5 mV rms). The fits now work in ns and mV/fC.
- **A latch race.** The hit latch first set when `seen` rose, because both read the same state of the comparator at 0.5. The model's hit came 2.4 ns after arming, before the crossing. The hit now needs the comparator state below 0.2, so it sets only on the return.
- **A bistable operating point.** With arming held on from the start, both latches have two solutions at DC and the solver took the fired one. The held runs now arm on the charge itself, with a threshold above the hysteresis.
- **A discriminator with no walk.** With a narrow input width and a fixed lag, the model's walk from 1 to 100 fC was under 100 ps against 80 to 230 ps for the transistors' core from 2.4 to 20 fC. The width is now fitted so that the core's walk is matched; a wide input makes the weaker pulse fire later, as the transistors' converter does.
- **One-line alterparams.** ngspice took only the first of several `alterparam` commands on one line, so the yield bench measured codes 16 and 17 for all of its codes.
- **Thresholds beyond the ramp.** A code resting fired gave no rising edge, and under the planted DAC fault the high codes lay beyond a 250 mV ramp; both stopped the yield bench in CI. The ramp now first lifts `pa` by 50 mV, which releases a resting arm, and then falls by 450 mV.

## What it leaves out

The preamplifier's reset is linear, so the model's time over threshold grows with the logarithm of the charge. The post-amplifier's limit is symmetrical; the transistors' is not, and the fit at 20 fC leaves 27 to 30 mV rms. The AC coupling of the filter outputs and the offset loop are not modelled, nor is any noise but that of the arming path in the yield run.
