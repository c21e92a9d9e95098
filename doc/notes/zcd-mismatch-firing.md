# zcd: firing level over 24 mismatch samples

## What failed

Five samples a corner had hidden how far the discriminator's own offset spreads. The whole pixel's walk at tt over 24 samples (`signoff sim signoff/auccfd.toml walk --corner tt --samples 24` on the cells of commit 7054094) gave one sample with 1011 ps of walk: its 2 fC hit came 1.0 ns early, 1.21 ns after the filter's crossing where the other samples took 2.23 to 2.94 ns. The comparator fired late on the falling side of the 2 fC lobe, barely crossed, and returned long before the zero crossing. With another trim code the same kind of sample gives no 2 fC hit at all.

The block bench over the same 24 samples (`zcd_block`, extracted, tt) put the firing level at 8 to 71 mV (14.2 mV rms) and the return point at 13.8 mV rms, where five samples had given 6.4 mV. On the 2 fC stand-in lobe the comparator needs some 40 mV beyond its static level to fire inside the lobe (78 to 89 mV of underdrive over the corners at nominal, against about 87 mV of 2 fC underdrive in the pixel), so a sample whose level sits two sigma high loses or mistimes its 2 fC hit.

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

At the firing point the first stage has a gain of only 2 and the second 1.1 (DC sweep of `op - on` and `ap - an`), so the small devices behind them count as much as the input pair.

## Fix

- Threshold pair 3/2 um in place of 3/0.25 um. Its gates sit on the divider's taps, so it can grow without loading the signal. Eight times the area and 0.45 of the signal pair's gm cut its share to under a fifth. The divider is 5.9k and 22.7k, 86 mV at the pair for a threshold of 38 mV at the input at tt.
- Second stage pair 4/0.36 um in place of 1/0.18 um: eight times the area, and a gain of 1.4 in place of 1.1 at the firing point for the same 16 uA, which divides the converter's offset by more.
- Signal pair 6/0.25 um in place of 3/0.25 um, one device a side.

The block bench over the 24 samples (`signoff sim signoff/auccfd.toml zcd_block --corner C --samples 24`, extracted):

| corner | threshold, nominal | firing level over the samples | rms | return point, rms |
|---|---|---|---|---|
| tt | 38.0 mV | 21.4 to 45.9 mV | 5.06 mV | 4.99 mV |
| ss_cold | 34.3 mV | 17.9 to 42.7 mV | 5.10 mV | 5.01 mV |
| ss_hot | 37.5 mV | 20.5 to 46.3 mV | 5.34 mV | 5.29 mV |
| ff_hot | 42.0 mV | 25.0 to 49.4 mV | 5.05 mV | 5.06 mV |

Before, the same bench gave 14.2 mV rms at tt and a highest firing level of 71 mV. The tail currents are unchanged; the block's idle current at tt is 72.1 uA against 71.0 uA, from the tails' drains sitting higher under the wider pairs. The whole pixel's walk over 24 samples at each corner is recorded in `doc/mismatch-walk.md` (`make mismatch`).

## Attempts that were dropped

Each on the schematic over the 24 samples at tt, and `zcd_timing` at the four corners without mismatch (smallest 2 fC lobe that fires: 70 to 79 mV on the first cut's schematic).

- Capacitors of 180 fF on the threshold taps. As the mux switches, the threshold pair's gate charge drags `xret` some 35 mV towards `yref`, and the 120k divider takes nanoseconds to recover. With the capacitors the tap held, but the smallest firing lobe (69.5 against 70.0 mV at tt) and the delays did not move.
- Every pair larger (signal 6/0.25, threshold 3/0.5, second stage 2/0.36, converter 2/0.26 um), threshold set back to 40 mV: 6.8 mV rms, but the smallest firing lobe rose to 84 to 101 mV, because the converter slowed.
- Threshold pair at 8 uA and signal pair at 24 uA, for more first-stage gain at the same load current: the threshold pair steers fully before the threshold is reached, and the threshold stayed at 31 to 36 mV with one and a half times the divider voltage.
- A resistor of 10k, 20k or 40k across the converter's mirror, to hold `o1` near its trip point at rest: the smallest firing lobe rose to 70 to 105 mV, because the converter lost gain.
- The signal pair kept at 3/0.25 um with the threshold and second-stage changes above, which leaves the jitter where it was (142.1 against 141.9 ps at ss_hot on the schematic): extracted, 9.7 to 10.3 mV rms over the corners and one sample firing at 65 to 70 mV.

## Cost

The wider signal pair loads `zp` and `zn`, so the zero crossing there comes a little later on the 2.4 fC pulse, where it is flatter. The jitter at ss_hot went from 144.7 to 145.3 ps on the extracted core (`signoff sim signoff/auccfd.toml jitter margin --corner ss_hot`), and the noise margin from 4.14 to 4.33 sigma, since the threshold is lower. An earlier cut drew the same pair as two devices a side in ABBA order, which put 4.5 fF of wiring on `zp` in place of 1.8 fF, and gave 147.2 ps at ss_hot; the pair is one device a side.

## Operating point

With the first of the resized discriminators the whole pixel's operating point at ss_hot with no leakage failed after gmin and source stepping in the jitter bench, and the state that ngspice left had `zp` at 0.36 V. With `itl1=500` (500 Newton iterations in place of 100) it converges by gmin stepping. In the first walk run over 24 samples at tt the operating points of four samples' trim trials failed; on a copy of one of them `itl1=500` alone left no valid trial, and with guesses that start the discriminator and both latches idle, with `arm` and `hit` low, four of its five trials were valid (`benches/pixel_guess.inc`).
