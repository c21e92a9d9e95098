# Trim logic: which arm counts for a strobe

The trim search decides each bit on K strobes and keeps it when at least K/2 of them fired. A strobe fires when `arm` is high at any time while the strobe is high. Two catch flip-flops clocked by `arm` take turns, so that the one sampled at a falling strobe edge is cleared only after the phase register has moved on.

The first catch set its flip-flop on any rising edge of `arm`. The flip-flop in use is released at the previous falling strobe edge, so it was open through the strobe's low time as well, and a code whose threshold lies below the resting input gave no edge at all once `arm` had risen. Both cases occur in the pixel:

- Chatter on the arming comparator's tail after a strobe, or a hit between strobes, came in the low time and was counted at the next strobe.
- In the function bench at ff_hot the trial at code 8 sits below the resting input. Its `arm` rose 216 ns after the code moved, in the strobe's low time, and stayed high through the next strobe. The first catch counted that edge for the next strobe, as it counts any edge in the low time. A code that rests fired gives at most one edge in its decision, so at K = 8 it reads one strobe of eight and is cleared. In the testbench's model the search then ended at code 0 for the answers 14 and 15 at K = 8, and at K = 1 wherever two trials in a row, or the code left at `trim_start`, rest fired.

## Fix

A catch flip-flop now sets only while the strobe is high and holds until its clear. A flip-flop on the rising strobe edge samples `arm`, so a code that rests fired counts on every strobe. Both are cleared by `trim_start`. The catch flip-flops take `strobe` into their data and the new flip-flop takes `arm` on the strobe's rising edge, which the flow's constraints must cover. We have not run the flow on this change.

We ran the function bench with `signoff sim` at ff_hot and tt, with the extracted core. With the fix the trials at ff_hot were 16, 8, 12, 14 and 15, the same as with the first catch, and every row held (trim code 15 at ff_hot, 16 at tt). With a catch that sets on strobe high alone and no resting sample, the arm that rose at code 8 was not counted, the search ended at code 0 with `arm` resting high, and the bench's post found no hit to measure.

## Testbench

The testbench (`verif/`, `make logic`, the `logic` bench of `signoff/auccfd.toml`) runs the search at K = 1, 3 and 8 in Verilator against a behavioural arming path. Its threshold is an offset plus the code times 0.16 fC, 1 fC is injected on each rising strobe edge, and `arm` pulses 3 ns later for 20 ns when the charge exceeds the threshold. A threshold below the resting input (0 fC) holds `arm` high from 200 ns after the code moves there, as at ff_hot, and releases it as soon as the code moves away. The answer for every offset is the largest code whose threshold 1 fC exceeds, 0 when none does. The testbench covers:

- offsets from 33.4 codes below 1 fC to 3.6 codes above, in quarter codes, with done after exactly 5K strobes and the code held on the two strobes after it
- 37 offsets with 0.05 fC rms of seeded noise, within one code of the answer, and the model's firing rate of 0.35 to 0.65 with the threshold on the charge
- `arm` resting high 20 ns after the code moved, and 400 ns after, which is 100 ns into the next strobe
- each bit with K/2 and K/2 + 1 strobes giving no edge, placed first, last or alternating, so that a tie keeps the bit
- no arm edge on any strobe, arm pulses 20 and 50 ns after each falling strobe edge and 50 ns before each rising one, and a pulse during `trim_start`
- `trim_start` in the third decision and after done

The reset test runs K = 1 and K = 8 in Icarus from inputs that start unknown, and counts the output bits that are x or z from `trim_start` on, at every strobe edge until both searches are done and four strobes after.

| logic | testbench failures (of 2745 checks) | unknown bits (of 88 samples) |
|---|---|---|
| first catch | 219 | 0 |
| catch on strobe high only, no resting sample | 228 | 0 |
| catch on strobe high with the resting sample | 0 | 0 |
| the planted fault (a tie clears the bit) | 15, all at K = 8 | 0 |

A run takes about 38 s of CPU, nearly all of it Verilator's C++ build.
