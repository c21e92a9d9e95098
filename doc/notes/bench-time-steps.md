# Bench time steps and the CI time

With the model, yield, logic and flow benches added, the whole CI took 31 to 40 minutes on 8 cores. We widened the largest time steps where the figure does not depend on them, each checked against the earlier step:

- The trim search's trials decide on the peak of `arm`, a pulse some nanoseconds wide. At 100 ps steps in place of 20 ps they gave the same verdicts and trim codes for all five samples at tt, in a third of the time.
- The walk bench's charges end at 24 ns in place of 30 ns. The hit comes at most about 9.5 ns after the charge at 10 ns, and the five samples at tt gave the same walk figures.
- The power-up bench first went to 100 ns steps between events. That passed at tt, but at ss_cold the transient stopped with "timestep too small" at 52.5 us (trouble at `vdd`). At 50 ns it passes at ss_cold and gives the same settling figures at tt as with 20 ns.
- The yield bench's model trim steps at 2 ns with 2 ns noise samples.

The planted DAC fault was first judged on the trimmed spread, which made the fault run repeat all 48 yield samples at low parallelism (10 minutes). It is now judged on the DAC step row, one run a corner.

With the settling-window bench added, the walk bench's charges went from 10 ps to 40 ps steps. At tt without mismatch (`signoff sim signoff/auccfd.toml walk --corner tt --samples 0`) every hit moved by at most 2 ps (walk 130.22 ps at 10 ps steps, 130.23 at 20 ps, 129.94 at 40 ps), and the run took 79 s of CPU in place of 166 s. Trials of the trim search at 200 ps steps in place of 100 ps gave the same code and saved nothing, so they stay at 100 ps.

## The discriminator block bench and the model's transistor runs

The clean-clone run of e0bc04d took 209 CPU minutes for `signoff/auccfd.toml` alone, over the 200 that CI may take with both configurations. Two benches spent most of their time on figures that no row of the pixel takes:

- `zcd_block` ran its twelve transients (delays, arm gating and a seven-step search for the smallest underdrive that fires) in each of its six runs a corner, while the pixel's rows take only the static threshold and return point, over the samples. The transients are now the bench `zcd_timing`, which the crossed corners still run (`zcd_quiet`) and the pixel's configuration does not. At tt without mismatch both give the same figures as the one bench before (threshold 39.915 mV, return point 8.9554 mV, delays 1401.1 and 1211.2 ps, smallest firing underdrive 78.445 mV), and `zcd_block` takes 5.3 s of CPU in place of 35.8 s (`signoff sim signoff/auccfd.toml zcd_block --corner tt --samples 0`).
- The model bench ran its transistor pixel and core at 10 ps steps. At 40 ps, as in the walk bench, `model_match` at tt is 30.2 ps against 29.7 ps and the run takes 130 s of CPU in place of 200 s (`signoff sim signoff/auccfd.toml model --corner tt -j 1`, run beside others, so the times are rough); at ss_hot it is 30.1 ps.

After a clean-clone run of c58da85 (196 CPU minutes in all, 29 min 47 s of wall time, green), two more steps went to 40 ps:

- The leakage walk bench's two charges, as the walk bench's: `leak_walk` 4.68, 2.60, 5.73 and 5.93 ps at tt, ss_cold, ss_hot and ff_hot against 4.19, 2.45, 5.76 and 5.89 ps at 10 ps in that run, the same trim codes (`signoff sim signoff/auccfd.toml leakwalk --corner C`). Each charge took about 50 s of its 300 to 370 s a corner at the slow corners.
- The yield bench's preamplifier pulse, from which it fits the gain: at tt over its twelve samples the trimmed spread is 0.035328 fC against 0.03533, the spread at code 16 0.56493 fC against 0.56494 and the DAC step 0.154631 fC against 0.154634 (`signoff sim signoff/auccfd.toml yield --corner tt`).

The clean-clone run of fa5023b, with these changes, took 174.8 CPU minutes and 25 min 40 s of wall time on 8 cores.

### What the operating points cost

Each `reset` before a transient makes ngspice find the pixel's operating point again, and the walk bench does that eleven times a run (five trim trials, the applied code and five charges). Direct Newton fails on the whole pixel, so each one goes through dynamic gmin stepping, and at ss_hot through true gmin and source stepping as well. Timed alone, the operating points of 36 decks of the run of c58da85 (walk samples 1 and 3, function, jitter, pm, margin, leakwalk, window and enc at each corner, each deck cut to an `op`) took 4.5 to 33.7 s each, 459 s in all. With `.option gminsteps=0 noopiter`, which goes straight to source stepping, they took 196 s, but it was not kept:

- In six of the 31 that converged without a fallback (function at tt and ss_hot, walk sample 1 at every corner), the discriminator's trigger and hit latch settled in the other of two states, both solutions of the circuit at rest, so the transients would start elsewhere.
- At ss_hot, source stepping failed for the enc, jitter, leakwalk, window and pm decks, and ngspice fell back to a transient operating point, the fallback that gave the false noise figures of the merged pixel (doc/notes/pixel-operating-point.md).

Nodesets from the converged solution on every one of the 349 nodes above the devices gave a direct Newton solution in 1.2 s on the ss_hot walk deck; on any one block's nodes alone they still needed gmin stepping. The benches keep the guesses on the filter and post-amplifier nodes only.

`.option noopiter` alone, which skips only the direct Newton attempt that fails on every one of these decks, took 409 s for the same 36 and moved the latch in four of them, so it was not kept either.

A second clean-clone run, of 7cd7486 (documents and records only changed since fa5023b), took 204.0 CPU minutes and 31 min 55 s, and the same operating point timed alone took 21.8 s in place of 13.8 s afterwards: the machine's speed moves by some 15% from run to run. The trim search then stopped spending an operating point on reading the supply level, which it now takes from the supply source (`@vdd[dc]`): one operating point fewer in each walk, leakage-walk and window run, 32 in all.

## Power-up with the NMOS reset and the new settling window

With the NMOS reset in the preamplifier and the settling window's new timing, the power-up bench stops on "timestep too small" (trouble at `vdd`) at places that move with every change of step or method: during the ramp (5.8 us at ss_hot), where `arm` falls after the pixel has settled (56 us at tt with 0 nA), or while the offset loop settles (33 us at ff_hot with 700 nA). Each run below is `signoff sim signoff/auccfd.toml powerup --corner C` with the bench changed as listed, or a copy of its deck cut short, on the merged cells of this change. The first two rows ran before the preamplifier's output load went from 45 to 85 fF and its bootstrap from 38 to 28 fF, the others on the final cells.

| integration and step limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| gear, 50 ns | stops at 56 us (cut deck) | | stops at 5.8 us | |
| gear, 50 ns, pulse edges every 10 ns through the ramp | stops at 56 us | | passes (192 s of CPU) | |
| gear, 20 ns | stops at 56 us | stops at 74 us | passes (402 s of CPU) | |
| gear, 10 ns, cut at 70 us | passes | | | |
| gear, 50 ns, itl4 = 100 | passes | stops at 79 us | stops at 10.6 us | runs, but two hit edges 40 ns apart at 0 nA |
| trapezoidal, 20 ns | | | stops at 91 us | |
| trapezoidal, 30 ns | stops at 8.1 us | | | |
| trapezoidal, 40 ns | | stops at 10.3 us | passes | stops at 36 us |
| trapezoidal, 50 ns | passes, 153 us | passes, 184 us | passes, 318 us | stops at 33 us |

The times in the last row are the settling time with 700 nA; every passing run gave one hit for the 2.4 fC charge after settling. The bench keeps the trapezoidal rule at 50 ns. The row was met before this change, so it is not put on the pending list: it fails at ff_hot until the stop is mended. The two hit edges of the itl4 run at ff_hot were not seen with any other setting at that corner and were not traced; the function bench gives one edge per charge at ff_hot. The cause of the stops lies in a stiff event that we did not find in the time we had: the arm edges and the offset loop's settling are where they fall, and a 10 ns limit everywhere would double the bench's 400 us run again.

### The supply and the bias lines

The bench first drove `vdd` through 10 mohm into 100 pF, a pole at 1 ps that the integrator had to follow through a 400 us run. With `vsupply` on `vdd` directly the stops moved from `vdd` to the bias pins (`ib_pa`, `ib_amp`): each is a diode node of some femtofarads fed by an ideal current source. A copy of the ff_hot deck run to 34 us with the trapezoidal rule and its waveforms resampled at 1 ns showed `hit` and the converter node alternating by 2 mV about their levels at every other sample while `zp - zn` crossed slowly with the pixel armed: the rule's undamped ringing on stiff nodes. On the bias pins we put the line capacitance that they have in the column, about 1 pF each, coming from the column's bias block.

| supply, bias lines, integration (50 ns unless named) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| ideal supply, trapezoidal | passes, 153 us | stops at 28.7 us (`ib_pa`) | passes, 318 us | passes, 130 us |
| ideal supply, trapezoidal, 40 ns | | passes, 184 us | | stops at 33 us (`ib_amp`) |
| ideal supply, gear | stops at 56 us (`ib_amp`) | passes, 185 us | stops at 91 us (`ib_pa`) | passes, 130 us |
| ideal supply, gear, 1 pF bias lines | | passes, 185 us | | stops at 34 us (`ib_pa`) |
| ideal supply, trapezoidal, 1 pF bias lines (committed) | passes, 153.8 us | passes, 185.4 us | passes, 319.0 us | passes, 130.7 us |

Each cell is one `signoff sim signoff/auccfd.toml powerup --corner C` of the bench so changed, at commit 3a23fba with the bench edited in a scratch copy; the times are the settling time with 700 nA, and every passing run gave one hit for the 2.4 fC charge after settling. The committed bench names its line capacitors cwpa to cwdac; the scratch copy that made the last row named them cpa to cdac. A run takes 2 to 3.5 CPU minutes a corner. The stop is a matter of the integration, not of the pixel: in each stopping run the pixel had settled or was settling as in the passing runs, and the same deck cut at 34 us passed the ff_hot stop point.
