# auccfd datasheet

auccfd is the constant-fraction timing front end of one pixel of a hybrid silicon pixel readout chip, on IHP SG13G2 sg13_lv devices at a single 1.2 V supply. The sensor is a 300 um by 300 um pixel on 200 um of silicon with 200 fF at the input, a 3 ns triangular hole current (1 MIP = 2.4 fC) and 0 to 700 nA of leakage. The pixel gives one hit edge at the zero crossing of its constant-fraction signal, armed by a leading-edge discriminator whose threshold an on-pixel binary search trims to 1 fC.

## How it works

```
        vcal  strobe                                    dly[1:0]
          |     |                                          |
       [inject] 10 fF                                      v
          |                                            +-------+  dp  +---------+  zp  +-----+
 in ------+-------------------> [csa] ---- pa -------->|  cfd  |=====>| postamp |=====>| zcd |----> hit
 sensor 200 fF                   |  ^                  +-------+  dn  +---------+  zn  +-----+
 0..700 nA leakage               |  | leakage servo              offset loop ^            ^
                                 |                                           |             | arm
                                 +------------------> [arm] -----------------+-------------+
                                                        ^ thr[4:0]                         |
                                                        |                                  v
                                         strobe ---> [trim] <--------------------------- arm
                                     trim_start ---> (SystemVerilog) ---> thr[4:0], done
```

- The preamplifier (`auccfd_csa`) is a cascoded PMOS common-source stage with 80 fF of MIM feedback and an NMOS continuous reset, whose gate sits a diode drop above the replica's level and follows `pa` through 28 fF while a charge arrives. A slow servo sinks the sensor leakage at the input, so the reset carries only the signal. The servo's integrator holds while `arm` is high and for about 200 ns after, so a large charge does not move the baseline. An 85 fF load at `pa` narrows the series noise's band. Its output falls by 9.8 to 12.1 mV per fC over the corners (enc bench, CI run of fa5023b).
- The CFD filter (`auccfd_cfd`) forms a delayed copy of `pa` on `dp` through an rppd and MIM ladder, and a copy attenuated to 0.6 on `dn` through a divider of MIM units. Both outputs are AC-coupled and held at `vcm` by subthreshold pseudo-resistors. `dly[1:0]` adds MIM units to the last two ladder nodes.
- The post-amplifier (`auccfd_postamp`) has two resistively loaded NMOS stages with a gain of about 25, the first at 22.5 uA a side. A slow offset loop, through pseudo-resistors and 1.6 pF, steers a correction pair at the first stage's cascode sources. After `arm` falls, a switch across each loop filter chain makes the loop fast for some microseconds and then lets it go slowly, which takes out what a charge leaves on the filter outputs and in the loop; `arm` shuts an open window at once, so a charge is always timed with the slow loop.
- The zero-crossing discriminator (`auccfd_zcd`) fires when `zp - zn` exceeds 37 to 45 mV (the underdrive) and returns at the zero crossing, which sets `hit` if `arm` is high. Its threshold is a tap of a resistor divider that the comparator switches, so the hysteresis is not symmetrical.
- The arming discriminator (`auccfd_arm`) compares `pa`, AC-coupled, with a reference that a 5-bit current-steering DAC moves by about 0.16 fC a code. `hit` falls with `arm`, so its width is the time over threshold.
- The trim logic (`auccfd_trim`, SystemVerilog) runs a binary search on the test strobe. Each strobe injects 1 fC through 10 fF, and a bit is kept if `arm` fired on at least half of its K strobes (K = 1 in the transistor runs, 8 in the product and in the model's yield run).

## Ports

| pin | direction | level | meaning |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | the only supply |
| in | analog in | vdd - 0.45 to 0.55 V | sensor and bump |
| vcal | analog in | 0 to 0.4 V | injection step, 10 fF x vcal |
| ib_pa, ib_amp, ib_disc | bias in | 10 uA source with 10 Mohm in parallel, each | preamplifier, post-amplifier, discriminators |
| ib_fb | bias in | 0.1 uA source with 10 Mohm in parallel (71 to 85 nA at the pin) | reset transistor gate bias |
| ib_dac | bias in | 0.1 uA source with 10 Mohm in parallel (71 to 85 nA at the pin) | DAC unit |
| dly[1:0] | digital in | CMOS | CFD delay code |
| strobe | digital in | CMOS | injects on its rising edge; clocks the trim |
| trim_start | digital in | CMOS | resets and starts the trim |
| hit | digital out | CMOS | rises at the zero crossing if armed, falls with arming |
| thr[4:0] | digital out | CMOS | threshold code |
| done | digital out | CMOS | trim finished |

Every figure below holds for the bias sources in the table. The 0.1 uA pins sit at 0.15 to 0.29 V, so the 10 Mohm takes up to 29 nA, and the reset and the DAC are sized for the current that reaches them. A source that delivers the whole 0.1 uA at the pin gives a larger DAC step and another reset bias than the figures below were measured with.

## Results

Every figure comes from the CI run of commit e1a0de8 (`.ci/run` on a clean clone, `signoff run signoff/auccfd.toml`), whose values are the same as those of the CI runs of 36557d3, fa5023b and d7d00fc wherever those made them, except where a row names another run. "Extracted" means the drawn core's extracted netlists with the other blocks as schematics. Where a row has mismatch samples, the cell gives the range over them.

| row | view | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| walk, 2 to 20 fC (ps), five samples | extracted | at most 800 | 31 to 348 | 133 to 417 | 141 to 575 | 52 to 361 |
| walk, 2 to 20 fC (ps), 24 samples, `make mismatch` on the cells of 420a84f | extracted | at most 800 (not met) | 24 to 1011: sample 16's 2 fC hit 1.0 ns early | 118 to 417; sample 16 gives no 2 fC hit | 141 to 679; sample 16 gives no 2 fC hit | 40 to 627: sample 16's 2 fC hit early, and one trim code higher it fails |
| jitter at 2.4 fC (ps) | extracted | at most 150 | 115.4 | 100.1 | 144.7 | 138.6 |
| chain delay, filter crossing to hit, 2 fC (ns), five samples | extracted | plan 1.5 | 2.23 to 2.79 | 2.36 to 2.80 | 2.73 to 3.31 | 2.23 to 2.92 |
| leakage walk at 2.4 fC, 0 to 700 nA (ps) | extracted | at most 200 | 4.7 | 2.6 | 5.7 | 5.9 |
| ENC (e-) | schematic | at most 250 | 217.5 | 196.3 | 237.5 | 244.6 |
| preamplifier gain (mV/fC) | schematic, enc bench | | 11.06 | 12.13 | 10.22 | 9.85 |
| gain change from 2.4 to 20 fC at 700 nA | extracted, function bench | at most 3% | 0.37% | 1.01% | 0.14% | 2.53% |
| 2 fC after 20 fC against a lone 2 fC (ps) | extracted, function bench | within 800 | -4 | 27 | 31 | -9 |
| time over threshold at 2.4 and 20 fC (ns) | extracted, function bench | | 82, 119 | 87, 111 | 100, 164 | 61, 104 |
| trim code at 1 fC, function bench | extracted | | 15 | 18 | 16 | 14 |
| hit shift of 2.4 fC arriving 0.25 us or more after `arm` falls (ps) | extracted | at most 100 (own row) | 38 | 7 | 69 | 65 |
| arming spread after trim, sigma of twelve (fC) | model with transistor offsets | at most 0.15 | 0.035 | 0.042 | 0.051 | 0.071 |
| arming spread at code 16, sigma of twelve (fC) | schematic | printed | 0.56 | 0.50 | 0.62 | 0.64 |
| arming DAC step (fC) | schematic | 0.1 to 0.25 (own row) | 0.155 | 0.113 | 0.179 | 0.214 |
| arming lead at 2 fC (ns), five samples | extracted | at least 0.5 (own row) | 1.48 to 1.73 | 0.98 to 1.18 | 1.26 to 1.70 | 1.85 to 2.04 |
| noise margin at the discriminator (sigma) | extracted | at least 4 (own row) | 4.33 | 4.21 | 4.14 | 4.36 |
| discriminator threshold (mV) | extracted | 30 to 55 (own row) | 39.9 | 36.8 | 42.2 | 44.5 |
| discriminator return offset, sigma of 24 (mV) | extracted | at most 10 (own row, not met) | 13.77 | 13.71 | 14.27 | 13.82 |
| discriminator firing level, highest of 24 (mV) | extracted | at most 55 (own row, not met) | 70.8 | 68.6 | 73.8 | 76.7 |
| power-up settling with 700 nA (us) | extracted | one hit after settling (own row) | 154 | 185 | 319 | 131 |
| preamplifier phase margin (deg) | schematic | at least 55 | 97.1 | 99.4 | 96.1 | 97.9 |
| offset loop phase margin (deg) | schematic | at least 60 | 86.1 | 86.0 | 89.9 | 86.1 |
| servo phase margin, 7 to 700 nA (deg) | schematic | at least 60 | 87.1 | 87.0 | 88.4 | 87.9 |
| model against transistors at 2.4 fC (ps) | model | at most 100 | 30.2 | 7.8 | 30.1 | 25.8 |
| power (uW) | extracted | at most 650 | 637.8 | | | |

The trim logic's own rows run once: the Verilator testbench reports 0 failures and the Icarus reset test 0 unknown output bits. Through the OpenROAD flow (K = 8, routed, 5% derate) the worst slack is 0.41 ns at the slow corner and 0.17 ns at the fast one, with no routing or DRC violation. The drawn core passes DRC and LVS in `signoff/auccfd_core.toml` (SIGNOFF PASS in the same CI run).

The function bench at tt trims to code 15 and times 2.4 fC at 6.46 ns and a lone 2 fC charge at 6.48 ns from the start of the sensor current. The 2.4 fC charge is the first after the trim search and lands in the settling window that the trim checks open, which the settling-window row bounds.

## Delay code

The filter's crossing at each code, from the block bench `cfd_block` on the extracted core at tt (`signoff sim signoff/auccfd.toml cfd_block --corner tt --at code1=.. --at code0=..`, on the cells, layout and bench of commit fa5023b). The pulse at `pa` is the bench's stand-in for the preamplifier, and the post-amplifier behind the filter is the one of this release. Code 1 is the datasheet code, used by every pixel bench; the filter's own block benches stay at code 2 (doc/notes/delay-code.md).

| dly[1:0] | dp - dn crossing at 2.4 fC | zp - zn crossing at 2 fC | dp - dn slope at 2.4 fC |
|---|---|---|---|
| 0 | 3.40 ns | 4.67 ns | 4.35 mV/ns |
| 1 (datasheet) | 3.64 ns | 4.95 ns | 3.97 mV/ns |
| 2 | 3.90 ns | 5.22 ns | 3.59 mV/ns |
| 3 | 4.13 ns | 5.47 ns | 3.27 mV/ns |

## Power

Idle supply power at tt from `power_split` (`signoff sim signoff/auccfd.toml power_split --corner tt`, on the cells of commit fa5023b). Each bench bias current is counted with the block whose diode takes it (`ib_disc` with the bias block). The total equals the `power` row.

| block | power |
|---|---|
| preamplifier with its servo | 285.1 uW |
| post-amplifier | 189.2 uW |
| zero-crossing discriminator | 84.6 uW |
| arming discriminator and DAC | 66.9 uW |
| bias | 12.0 uW |
| filter and injection | below 0.1 uW |
| total | 637.8 uW |

## Curves

The hit time against charge, from the Verilog-A model fitted at tt (`make walkcurve`, recorded at commit 2762db0, whose cells and model are those of fa5023b), with the transistor points of the five mismatch samples at tt from the walk bench of the CI run of fa5023b. The model has no mismatch, so it sits among the samples; from 1.2 to 100 fC its hit moves by 0.50 ns, most of it below 3 fC. At 1 fC, where the trim puts the arming threshold, the model gives no hit.

![Hit time against charge](hit-time.png)

Walk from the earliest hit and jitter against charge. The jitter is the transistors' noise at the discriminator input from the jitter bench at 2.4 fC, divided by the model's slope of `zp - zn` at each charge.

![Walk and jitter against charge](walk-jitter.png)

Time over threshold: the model's hit width against charge, with the function bench's widths at 2.4 and 20 fC. The model does not follow the transistors here: it gives 152 and 461 ns where the function bench gives 82 and 119 ns at tt. Its reset is one time constant (146 ns at tt) fitted to the first 30 ns of the preamplifier's 2.4 fC pulse, while the NMOS reset returns a large charge faster than a small one (doc/notes/model-hit-width.md). No row judges the width.

![Time over threshold](time-over-threshold.png)

The arming threshold before trim (code 16) and after the model's K = 8 trim, over 300 mismatch samples at tt (`make yield300`, recorded at commit 094db0a, whose cells and bench are those of fa5023b): 0.604 fC rms before trim and 0.069 fC rms after, every sample between 0.74 and 1.27 fC.

![Threshold spread](threshold-spread.png)

The drawn core (`make plot`): the CFD filter, the post-amplifier and the zero-crossing discriminator.

![Core layout](core-layout.png)

The plots are made by `python3 -m auccfd_measure.datasheet_plots` from the CSV files in doc/results, each of which names the command and commit that made it.

## Changes from the original pixel

The original monolithic CFD pixel was built in a 0.13 um CMOS with a 2.5 V rail beside the core ("Integrated Front-End Electronics for High Precision Timing Measurements with Radiation Detectors", sections 4.1.1 and 4.2.1, and chapter 5).

- **Single 1.2 V supply.** The 2.5 V rail is gone, so every stage runs on sg13_lv devices. The preamplifier is a cascoded common source whose output swings down from about vdd - 0.45 V and stays linear to 20 fC at 1.08 V.
- **Leakage servo beside the continuous reset.** The reset transistor carries only the signal, and a slow servo sinks up to 700 nA at the input. The servo holds while `arm` is high, so large charges do not move the baseline.
- **NMOS reset and a noise budget for the kit's PMOS.** The kit's lv PMOS has a thermal-noise coefficient of 1.85 against the NMOS's 1.0, which made a PMOS reset alone cost about 173 e- and the PMOS input's own noise most of the rest. The reset is an NMOS with its gate bootstrapped to `pa`, the steal and its reference are degenerated by rppd, and an 85 fF load at `pa` trades rise time for noise (doc/notes/csa-noise-budget.md). A large charge now returns faster than a small one, so the time over threshold grows less with charge than in the original pixel.
- **Filter.** A ladder of rppd and MIM with falling resistors and rising capacitors towards the output, with the fraction of 0.6 made from MIM units so that it is a ratio. The delay code switches MIM units onto the last two nodes.
- **Post-amplifier.** The offset loop's correction pair sits at the first stage's cascode sources, because a PMOS pair into the loads has no headroom at 1.08 V. The settling window after each hit is the original second prototype's reset of its loop filter, driven by `arm` in place of the TDC's dead-time signal. Our window ends slowly and `arm` shuts it at once, so a charge that arrives 0.25 us or more after `arm` falls is timed with the slow loop within 100 ps of its lone time and leaves nothing that the next one sees (doc/notes/postamp-window-charges.md). A charge that arrives earlier rides on the first pulse's tail, which no loop takes out, and fails that bound.
- **Speed after the filter.** The post-amplifier's first stage and the discriminator's first stage run at 1.5 and 2 times their first currents into smaller loads, and the discriminator's mirrors take a filtered copy of their bias, so its firing no longer slows the arming comparator that shares it. The datasheet delay code is 1, where the crossing sits higher on the pulse's slope than at code 2 and the noise margin still holds (doc/notes/chain-speed.md, doc/notes/delay-code.md).
- **Discriminator.** The non-symmetrical hysteresis is kept. The hit latch takes the zero crossing only after the underdrive was seen while armed.
- **Arming DAC and on-pixel trim.** A 5-bit current-steering DAC with cascoded units sets the arming threshold, and the SystemVerilog search trims it to 1 fC on injected charge. The original pixel equalised its discriminators with a 3-bit DAC.

## Not met or not built

- **Aims of the plan** that are not reached where the CI run meets the limit: jitter 144.7 ps at ss_hot and 138.6 ps at ff_hot against 130 ps, ENC 237.5 and 244.6 e- at the hot corners against 225 e-, walk 575 ps at ss_hot sample 1 of five against 500 ps, and the chain delay of 2.2 to 3.3 ns from the filter's crossing to `hit` against 1.5 ns (same run).
- **Walk over mismatch, and the discriminator's spread.** The walk row is not met over 24 mismatch samples a corner (`make mismatch` on the cells of 420a84f, doc/mismatch-walk.md): at tt sample 16's 2 fC hit comes 1.0 ns early (1011 ps of walk against 800), and at ss_cold and at ss_hot the same sample gives no 2 fC hit. At ff_hot its 2 fC hit comes early as well, 1.66 ns after the filter's crossing where the other samples take 2.18 to 3.04 ns; at its trim code of 11 it walks 627 ps, and with the trim code one step higher (12, in one run of the same sample with the search's result forced) it fails the walk row. Three samples lost a trim trial to an operating point or to `arm` high before the strobe. As traced in doc/notes/zcd-mismatch-firing.md, the discriminator's spread over mismatch leaves the 2 fC lobe too little room: over 24 samples its return point spreads 13.7 to 14.3 mV rms and its firing level reaches 69 to 77 mV, where the rows allow 10 and 55 mV. Larger pairs, the signal pair behind cascodes, brought it to 5 mV with less jitter at ss_hot, but whole-pixel samples still lost or mistimed a 2 fC hit, so they were not kept (doc/notes/zcd-mismatch-firing.md).
- **Stretch rows** (printed, not judged): walk against 300 ps, jitter against 80 ps, and the arming spread before trim (0.50 to 0.64 fC rms at code 16) against 0.15 fC.
- **Crossed corners** (outside CI, `make crossed`, doc/crossed-corners.md, extracted core): the 2 fC zero crossing behind the filter at code 2, taken at the post-amplifier output, is 5.78 ns at ff, 70 C and 1.08 V (plan window 3.0 to 4.5 ns; 5.22 ns at tt, doc/notes/crossed-corner-misses.md), and the post-amplifier's gain is 18.3 at ss and 70 C with low-resistance passives (plan 20). The whole pixel's nominal walk is at most 511 ps at every crossing, with the arming lead at least 0.93 ns. Its function bench passes at four crossings; at ss, 70 C with low-resistance passives its two 2 fC charges with 700 nA raise `arm` and give no hit, while the 2.4 and 20 fC charges hit.
- **Operating point:** the benches guess the filter and post-amplifier nodes (`benches/harness.inc`), without which the whole pixel's operating point at ss_hot fell into a state with `zp` and `zn` at the rails (doc/notes/pixel-operating-point.md). The noise benches fail when their transient starts more than 2 mV from the noise analysis's point.
- **Not built:** the whole pixel drawn in its 300 um pitch, and the 16-pixel column with its end-of-column TDC.
