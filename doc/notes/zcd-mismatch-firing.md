# zcd: firing level over 24 mismatch samples

## What fails

Five samples a corner had hidden how far the discriminator's own offset spreads. The whole pixel's walk at tt over 24 samples (`signoff sim signoff/auccfd.toml walk --corner tt --samples 24` on the cells of commit 7054094, which this release keeps) gave one sample with 1011 ps of walk. Its 2 fC hit came 1.0 ns early, 1.21 ns after the filter's crossing where the other samples took 2.23 to 2.94 ns: the comparator fired late on the falling side of the 2 fC lobe, barely crossed, and returned long before the zero crossing. With another trim code the same kind of sample gives no 2 fC hit at all. The trim search of one more sample lost a trial to an operating point that ngspice did not find. `make mismatch` now runs it at all four corners and records it in `doc/mismatch-walk.md`: on these cells (commit 420a84f) the same tt sample, and at ss_cold and ss_hot sample 16 raises `arm` and gives no 2 fC hit, and at ff_hot its 2 fC hit comes early as well (627 ps of walk at its trim code, and one code higher it fails the walk row), while the worst walk of the other samples is 417 ps at ss_cold, 679 ps at ss_hot and 422 ps at ff_hot.

The block bench over the same 24 samples (`signoff sim signoff/auccfd.toml zcd_block --corner C --samples 24`, extracted) puts the return point at 13.7 to 14.3 mV rms over the corners, where five samples had given 6.3 to 7.2 mV, and the firing level of three to five samples a corner above 55 mV (up to 68.6, 70.8, 73.8 and 76.7 mV at ss_cold, tt, ss_hot and ff_hot). On the 2 fC stand-in lobe the comparator needs some 40 mV beyond its static level to fire inside the lobe (78 to 89 mV of underdrive over the corners at nominal, against about 87 mV of 2 fC underdrive in the pixel at ss_hot), so a sample whose level sits two sigma high loses or mistimes its 2 fC hit. The rows `zcd_offset` (24 samples) and `zcd_fire_spread` show this at every corner and stand in `signoff/pending`.

## Cause

We ran the schematic over the 24 samples with mismatch on one group of devices at a time (firing level, mV rms at tt):

| group | rms |
|---|---|
| signal pair, 3/0.25 um | 7.3 |
| threshold pair, 3/0.25 um | 7.1 |
| second stage pair, 1/0.18 um | 7.9 |
| converter pair, 1/0.13 um | 8.1 |
| converter mirror and output device | 4.0 |
| tails, loads, divider | 1.8, 1.0, 0.6 |

At the firing point the first stage has a gain of only 2 and the second 1.1 (DC sweep of `op - on` and `ap - an`), so the small devices behind them count as much as the input pair. No loop removes any of it: the post-amplifier's loop nulls `zp - zn`.

Why the firing level needs some 30 to 40 mV beyond the static threshold: the comparator takes longer to fire than a lobe of that size stays above its threshold. On the stand-in lobe of `zcd_timing` with a 74 mV peak at tt (schematic, 1.2 ns above the threshold), the times from the input crossing the threshold to `trig` rising were:

| stretch | these cells | attempt 7 |
|---|---|---|
| post-amplifier stand-in to `zp - zn` (15k into the signal pair) | 0.13 ns | 0.31 ns |
| `zp - zn` at the threshold to `op - on` at zero | 0.19 ns | 0.44 ns |
| `op - on` to `ap - an` at zero | 0.08 ns | 0.12 ns |
| `ap - an` at zero to `trig` | 1.06 ns | 1.05 ns |
| in all | 1.47 ns | 1.91 ns |

Most of it is the converter: at rest `o1` sits at 1.09 V, some 0.45 V above its trip point, and the small difference current of a weak lobe has to pull it down through the gate and Miller capacitance of `xcs` before `cmp` rises against its 32 uA sink. Three probes on these cells' schematic (`zcd_timing`, no layout) moved the smallest firing lobe by a few millivolts each, and two of them cost the return edge: `xcs` and its sink at half size, 2.8 to 4.6 mV lower and the hit 89 to 115 ps later over the four corners; a buffer that trips lower on `cmp` (nmos 3 um, pmos 2 um), 2.4 and 3.5 mV lower and 72 and 83 ps later at tt and ss_hot; a diode-connected device from `o1` to the converter's tail, within 1.2 mV, since it holds `o1` only at 1.0 V. On attempt 7, the second stage's pair at 1/0.18 um in place of 4/0.36 um lowered the level by 1.0 to 1.2 mV at tt and ss_hot and raised the spread from 6.7 to 9.8 mV rms over 72 seeds at tt.

## Attempts

Each attempt was run on the schematic over the 24 samples at tt and with `zcd_timing` at the four corners without mismatch (smallest 2 fC lobe that fires: 70 to 79 mV on the schematic of this release), and the last one in the whole pixel.

1. Capacitors of 180 fF on the threshold taps. As the mux switches, the threshold pair's gate charge drags `xret` some 35 mV towards `yref`, and the 120k divider takes nanoseconds to recover. With the capacitors the tap held, but the smallest firing lobe (69.5 against 70.0 mV at tt) and the delays did not move.
2. Every pair larger (signal 6/0.25, threshold 3/0.5, second stage 2/0.36, converter 2/0.26 um), threshold set back to 40 mV: 6.8 mV rms, but the smallest firing lobe rose to 84 to 101 mV, because the converter slowed.
3. Threshold pair at 8 uA and signal pair at 24 uA, for more first-stage gain at the same load current: the threshold pair steers fully before the threshold is reached, and the threshold stayed at 31 to 36 mV with one and a half times the divider voltage.
4. A resistor of 10k, 20k or 40k across the converter's mirror, to hold `o1` near its trip point at rest: the smallest firing lobe rose to 70 to 105 mV, because the converter lost gain.
5. Threshold pair 3/1 um and second stage 4/0.18 um, signal pair kept at 3/0.25 um so that `zp` and `zn` see no more load: extracted, 9.7 to 10.3 mV rms over the corners and one sample firing at 65 to 70 mV.
6. Threshold pair 3/2 um (its gates sit on quiet taps, so it loads nothing; gm 0.45 of the signal pair's), second stage 4/0.36 um (gain 1.4 at the firing point), signal pair 6/0.25 um, divider 5.9k and 22.7k for 38 mV at tt (commit 91e29f9). It did what was asked of it and broke three other things:

   | figure | tt | ss_cold | ss_hot | ff_hot |
   |---|---|---|---|---|
   | return point over 24 samples, rms | 4.99 mV | 5.01 mV | 5.29 mV | 5.06 mV |
   | highest firing level of 24 | 45.9 mV | 42.7 mV | 46.3 mV | 49.4 mV |
   | whole pixel's walk over 24 samples | 55 to 396 ps | 66 to 456 ps | 66 to 585 ps | 53 to 396 ps |
   | filter crossing to hit at 2 fC, 24 samples | 2.19 to 3.03 ns | 1.92 to 2.96 ns | 2.29 to 3.51 ns | 2.29 to 3.16 ns |
   | jitter, against this release | 119.1 (115.4) ps | 101.2 (100.1) ps | 145.3 (144.7) ps | 143.2 (138.6) ps |
   | settle_shift | | | 101.8 ps (69 ps) | |

   The walk run (`make mismatch` on commit 91e29f9, then over all four corners) measured 91 of the 96 samples; in five the trim search lost a trial to an operating point that ngspice did not find, even with 500 Newton iterations and guesses that start the discriminator and latches idle. The power-up bench stopped on "timestep too small" at ss_cold (11.5 us with no leakage, 80 us with 700 nA), which a 20 ns step in place of 50 ns cleared at ss_cold and a tighter truncation tolerance cleared there but broke at tt. The window bench's worst case, a 2.4 fC charge 0.25 us after a 2.4 fC pulse's `arm` fall at ss_hot, went from 69 to 102 ps; on the schematic the threshold pair and the signal pair alone each add some 4 ps to it and all three resizings 12 ps, so no single one is to blame. The jitter rose by 0.6 to 4.6 ps, most at ff_hot and tt: the wider signal pair loads `zp` and `zn`, so the crossing comes later on the pulse, and on the schematic at ff_hot it took half of the rise and the other two resizings the rest, and the idle current by 1.1 uA (power 639.2 against 637.8 uW). The run of `.ci/run` on a clean clone of 91e29f9 took 205 CPU minutes with another run beside it.

   The resizing is not kept, because the jitter and `settle_shift` had no room to give.

7. The signal pair at 8/0.3 um behind 2/0.13 um cascodes with their gates on vdd, so its Miller capacitance stays off `zp` and `zn`; the threshold pair, second stage and divider as in attempt 6 but 20.5k for 37 mV at tt, and the signal and second-stage tails narrowed to hold the idle current (commit 1e3f959, layout redrawn, DRC and LVS clean). On the extracted cell the offset is mended and the jitter at ss_hot falls:

   | figure | tt | ss_cold | ss_hot | ff_hot |
   |---|---|---|---|---|
   | return point over 24 samples, rms | 5.11 mV | 5.06 mV | 5.35 mV | 5.08 mV |
   | highest firing level of 24 | 48.5 mV | 44.3 mV | 49.2 mV | 53.5 mV |
   | nominal threshold | 38.5 mV | 34.7 mV | 39.0 mV | 43.0 mV |
   | jitter, against this release | 115.6 (115.4) ps | 98.5 (100.1) ps | 141.1 (144.7) ps | 139.1 (138.6) ps |
   | settle_shift, against this release | 42.6 (38) ps | 31.2 (7) ps | 97.2 (69) ps | 76.2 (65) ps |

   The power at tt is 637.0 uW. The jitter at tt, ss_cold and ss_hot and the settling window at tt and ss_cold were run before the tails were narrowed. The whole pixel still misses (`make mismatch` on that commit, stopped after tt and ss_cold). At tt sample 17 walks 813 ps, its 2 fC hit 0.63 ns early (1.78 ns after the filter's crossing against 2.46 to 2.83 ns for the others), and three samples lost a trim trial to an operating point that ngspice did not find. At ss_cold sample 17 raises `arm` and gives no 2 fC hit, on a lobe of 82.3 mV above a rest of -5.8 mV. The post-amplifier's rest value of `zp - zn` spread from -8.8 to +14.4 mV over the tt samples, and the stand-in lobe that still fires is 78.1 mV at tt and 86.6 mV at ss_hot (`zcd_timing`), against 2 fC lobes of 86.5 to 95.3 mV at tt. A discriminator spread of 5 mV rms therefore leaves the 2 fC hit about 10 mV of room, which the post-amplifier's rest spread and the discriminator's own spread use up in a few samples of a hundred. The bigger devices also moved the benches' numerics: the power-up bench stopped on "timestep too small" at ss_cold with its 50 ns step and at ff_hot with 20 ns, and the jitter bench's operating point failed at ss_hot. The cells of this release came back in the next commit.

   Comparing candidates over the 24 fixed seeds misled us once. The kit draws each device's mismatch in netlist order, so two devices added ahead of the others deal every later device another draw: the same cell gave 8.5 mV rms with the cascodes in the middle of its netlist and 5.5 mV with them at the end. The candidates of this attempt were compared over 72 seeds, with the added devices last.

## Next

The 2 fC hit needs more room between its lobe and the level at which the discriminator fires on a lobe a few nanoseconds wide. Within the discriminator's present current, each way to fire sooner (a smaller output stage, a lower buffer trip, smaller devices ahead of the converter) gains a few millivolts of room and gives back return delay or offset, and the attempts above show that the offset needs the larger devices. The way left is structural: a firing level that the post-amplifier's loop holds, with the loop sensing the discriminator's first stage and the threshold applied after it, so that neither the post-amplifier's rest spread nor the signal pair's offset reaches the firing level and the pair can stay small and fast. That changes two drawn cells, their ports and the loop's benches, and the sensed nodes must rest at the common mode of `zp` and `zn`, about 0.4 V below vdd (the first stage's outputs rest 0.25 and 0.33 V below it on the block bench at tt now), since the loop's pseudo-resistors take their gate bias from a replica of that common mode. The window bench's sensitivity to the discriminator's dynamics is not traced.
