# Bench time steps and the CI time

With the model, yield, logic and flow benches added, the whole CI took 31 to 40 minutes on 8 cores. We widened the largest time steps where the figure does not depend on them, each checked against the earlier step:

- The trim search's trials decide on the peak of `arm`, a pulse some nanoseconds wide. At 100 ps steps in place of 20 ps they gave the same verdicts and trim codes for all five samples at tt, in a third of the time.
- The walk bench's charges end at 24 ns in place of 30 ns. The hit comes at most about 9.5 ns after the charge at 10 ns, and the five samples at tt gave the same walk figures.
- The power-up bench first went to 100 ns steps between events. That passed at tt, but at ss_cold the transient stopped with "timestep too small" at 52.5 us (trouble at `vdd`). At 50 ns it passes at ss_cold and gives the same settling figures at tt as with 20 ns.
- The yield bench's model trim steps at 2 ns with 2 ns noise samples.

The planted DAC fault was first judged on the trimmed spread, which made the fault run repeat all 48 yield samples at low parallelism (10 minutes). It is now judged on the DAC step row, one run a corner.

With the settling-window bench added, the walk bench's charges went from 10 ps to 40 ps steps. At tt without mismatch (`signoff sim signoff/auccfd.toml walk --corner tt --samples 0`) every hit moved by at most 2 ps (walk 130.22 ps at 10 ps steps, 130.23 at 20 ps, 129.94 at 40 ps), and the run took 79 s of CPU in place of 166 s. Trials of the trim search at 200 ps steps in place of 100 ps gave the same code and saved nothing, so they stay at 100 ps.

With the NMOS reset in the preamplifier, the power-up bench's 0 nA run at ss_hot stopped at 5.8 us with "timestep too small" at `vdd` (vdd at 0.63 V, `pa` rising at 2.4 V/us). On a copy of the deck cut to 12 us, a 20 ns step limit passed, and so did rshunt at 1e10, while a second-order gear limit still stopped at the same time. A pulse source with edges every 10 ns through the ramp got the run at ss_hot through (192 s of CPU), but with the final preamplifier the 0 nA run at tt then stopped at 56 us, the moment `arm` fell after power-up, with "trouble with node ib_amp". On a copy cut to 80 us, 20 ns and 30 ns limits passed there. The bench is back at 20 ns steps throughout, where it started; the whole run at ss_hot took 402 s of CPU at 20 ns against about 150 s at 50 ns.
