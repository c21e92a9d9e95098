# Speed and noise of the chain after the filter

The post-amplifier and the zero-crossing discriminator set both the jitter and most of the walk. At commit 9ade4f4 the hit followed the filter's crossing by 3.2 to 3.8 ns at 2.4 fC, and the jitter was 155 ps at both hot corners. The plan's budget is 1.5 ns from the crossing of dp - dn to `hit` at 2 fC, with at most 400 ps of spread from 2 to 20 fC.

## Where the time went

The jitter bench's transient at 2.4 fC (commit 9ade4f4, extracted core, `signoff sim signoff/auccfd.toml jitter --corner C`), times from the filter's crossing:

| corner | post-amplifier | discriminator | chain |
|---|---|---|---|
| tt | 1.33 ns | 1.85 ns | 3.17 ns |
| ss_hot | 1.44 ns | 2.33 ns | 3.77 ns |
| ff_hot | 1.42 ns | 1.87 ns | 3.30 ns |

Inside the discriminator at ss_hot and 2 fC (a copy of the generated deck with the inner nodes saved), the converter's `o1` reached its switching level 1.34 ns after the zp - zn crossing, and the gates after it took 0.9 ns more: 0.43 ns from `cmp` to `trigb` (a minimum inverter on a slow ramp), 0.26 ns through the three-high hit gate, 0.22 ns for the output inverter into 20 fF and its wiring. The first stage's 37.5k with 7 fF of wiring on each output and the converter sink of 16 uA, which alone pulls `cmp` down on the return edge, made up the rest.

## Changes

| block | device | before | now | reason |
|---|---|---|---|---|
| postamp | xin1p, xin1n | 8/0.2 um, 15 uA a side | 12/0.2 um, 22.5 uA a side | input noise of the whole first stage |
| postamp | xtail1 | 12 x 2 um, 30 uA | 18 x 2 um, 45 uA | |
| postamp | xload1p, xload1n | 23.5k | 16k | same 0.38 V drop and stage gain |
| postamp | xtrimp, xtrimn | 12/0.13 um, 12 uA a side | 13.2/0.13 um, 13.2 uA a side | offset loop gain 22 at ss_hot |
| postamp | xtailtrim | 8 x 2.4 um | 11 x 2.4 um | |
| postamp | xretp, xretn | 8.64/2 um, 10.8 uA | 9.52/2 um, 11.9 uA | 1.3 uA left through the cascode |
| zcd | xtsig, xtthr | 4.8/1 um, 8 uA | 2 x 4.8/1 um, 16 uA | first stage at half the load |
| zcd | xrlp, xrln | 37.5k | 18.75k | half the time constant, gain near 4 |
| zcd | xsk | 9.6/1 um, 16 uA | 19.2/1 um, 32 uA | faster return edge, no idle current |
| zcd | xcs | 2/0.13 um | 4/0.13 um | still trips at zero input with the doubled sink |
| zcd | xbfp | 1/0.13 um | 4/0.13 um | trips high, early on the falling `cmp` |
| zcd | xhn1 to xhn3 | 1.5/0.13 um | 3/0.13 um | hit gate's return edge |
| zcd | xhop | 2/0.13 um | 4/0.13 um | `hit` rising into 20 fF |
| zcd | xrbias, xcbias | | 100k, 620 fF | bias filter, see `doc/notes/zcd-bias-kick.md` |

The supply rises from 563.2 to 608.2 uW at tt (`power_split`): post-amplifier 162.6 to 189.1 uW, discriminator 66.2 to 84.7 uW, 37.4 uA in all. The delay code went from 2 to 1 (`doc/notes/delay-code.md`).

## Attempts that were dropped

Each on the extracted core, ss_hot, code 1 unless stated, the pixel runs being copies of the generated jitter deck with the charge at 2 and 20 fC and the extracted netlist edited where a device changed.

- Discriminator second-stage loads from 12.5k to 25k, for more gain ahead of the converter: `core_zcd` went from 1297 to 1486 ps at ss_hot. The stage's bandwidth counts for more than its gain.
- Converter sink and output device three times the first cut's: at 0.1 V/ns on the `core_zcd` shape, `cmp` stopped at 0.75 V and no hit came. Two times is kept.
- Second-stage pair of the discriminator twice as wide, with the doubled sink: 2.80 ns of chain delay at 2 fC against 2.78 ns without it.
- Return tap from 8 to 16 mV below the reference (xrret 5.2k, xrthr 7.8k): 2.54 ns of chain delay at 2 fC against 2.78 ns, and a nominal walk of 53 ps against 271 ps. Dropped because it narrows the hysteresis after firing from 32 to 24 mV with about 9 mV rms at the discriminator's input.

## Results

At commit 49dbb10, extracted core, delay code 1. Walk, arming lead and chain delay over the five mismatch samples of each corner (`signoff sim signoff/auccfd.toml walk -j 3`). The spread is the chain delay at 2 fC less that at 20 fC, sample by sample.

| corner | walk | arming lead at 2 fC | chain delay at 2 fC | at 20 fC | spread |
|---|---|---|---|---|---|
| tt | 40 to 344 ps | 1.55 to 1.85 ns | 2.28 to 2.71 ns | 2.14 to 2.28 ns | 83 to 431 ps |
| ss_cold | 134 to 376 ps | 1.06 to 1.23 ns | 2.34 to 2.66 ns | 2.13 to 2.26 ns | 159 to 402 ps |
| ss_hot | 204 to 486 ps | 1.27 to 1.55 ns | 2.76 to 3.15 ns | 2.47 to 2.58 ns | 241 to 563 ps |
| ff_hot | 40 to 327 ps | 1.96 to 2.28 ns | 2.22 to 2.68 ns | 2.22 to 2.35 ns | -57 to 325 ps |

The walk was 56 to 708 ps before (CI run of commit 5671827), with ss_hot sample 4 the worst. It now meets the 500 ps aim at every corner, not the 300 ps stretch row.

Jitter and the chain delay of the jitter bench's 2.4 fC charge, no mismatch (`signoff sim signoff/auccfd.toml jitter margin zcd_block power -j 2 --out build/runs/v8_a`):

| corner | jitter | noise at zp - zn | slope at the crossing | post-amplifier | discriminator | chain |
|---|---|---|---|---|---|---|
| tt | 117.2 ps | 8.99 mV | 76.7 mV/ns | 1.11 ns | 1.27 ns | 2.38 ns |
| ss_cold | 102.0 ps | 8.48 mV | 83.2 mV/ns | 1.02 ns | 1.43 ns | 2.45 ns |
| ss_hot | 143.6 ps | 9.14 mV | 63.7 mV/ns | 1.18 ns | 1.67 ns | 2.85 ns |
| ff_hot | 138.5 ps | 9.53 mV | 68.8 mV/ns | 1.11 ns | 1.25 ns | 2.37 ns |

The jitter meets 150 ps at every corner but not the plan's 130 ps at the hot corners. At commit 2d185e1, whose discriminator bias was still shared with the arming comparator, ss_hot gave 130.2 ps. Between the two runs only the discriminator's netlist differs, yet dp - dn itself differs by up to 0.3 mV from 2.6 ns on, when the discriminator fires and the arming comparator (0.2 ns earlier with the filtered bias) rises, and the slope at the crossing fell from 70.2 to 63.7 mV/ns. The path back to the filter was not traced. The noise table by device is in `doc/notes/chain-noise-table.md`.

The chain delay misses its 1.5 ns budget at every corner, and its spread misses 400 ps at tt, ss_cold and ss_hot. What is left at ss_hot and 2 fC is about 1.15 ns in the post-amplifier, of which some 0.7 ns is the first stage (16k on the second pair's 10 um gates and 14 fF of wiring), and about 1.6 ns in the discriminator, most of it the converter's `o1` slewing on a small input. The spread between samples follows the discriminator, since the filter's crossing moves by less than 0.1 ns.

## Other rows at commit 49dbb10

| row | figure | command |
|---|---|---|
| zcd_noise_margin | 4.37 (tt), 4.13 (ss_cold), 4.22 (ss_hot), 4.33 (ff_hot) sigma | `signoff sim signoff/auccfd.toml jitter margin zcd_block power -j 2 --out build/runs/v8_a` |
| zcd_threshold | 39.9 (tt), 36.8 (ss_cold), 42.2 (ss_hot), 44.5 (ff_hot) mV | same run |
| zcd_offset | not measured: ss_cold sample 1 and ss_hot samples 1 and 4 give no hit at the low input common mode (vdd - 0.45 V); the others give 5.7 to 6.5 mV rms | same run |
| function, trim | met at tt, ss_hot and ff_hot | `signoff sim signoff/auccfd.toml function -j 1 --corner C` |
| offset_loop_pm | 89.9 deg at ss_hot, loop gain 22 at 1 Hz | `signoff sim signoff/auccfd.toml loops -j 1 --corner ss_hot` |
| postamp_gain, zcd_delay | 24.4 to 27.4, 1105 to 1317 ps | `signoff run signoff/auccfd_core.toml`, SIGNOFF PASS |
| power | 608.1 uW at tt | the v8_a run above |

The discriminator's return offset over the samples grew from 1.5 to 2.0 mV rms (CI of commit 5671827, other mismatch draws) to about 6 mV, still inside the row's 10 mV. The first stage's gain fell with its load, and the converter's output device now stands at four times the diode it is compared with. Its thresholds over the samples run from 26.5 to 51.8 mV against a nominal 37 to 44 mV. The three samples that lose the low common mode hit have thresholds of 43 to 49 mV. The first cut measured every sample there, so this is a regression of the `zcd_offset` row, and it is not mended. Its cause was not traced; the first stage's doubled tails at half the load are the change that bears most on that operating point. The zcd_block run at ff_hot sample 2 needed a transient operating point for each analysis. Not run on this state: function at ss_cold, loops and pm at three corners, leakwalk, powerup, model and yield.
