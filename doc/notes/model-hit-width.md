# The model's hit width

The Verilog-A model's time over threshold no longer follows the transistors. At tt the model gives 152 ns at 2.4 fC and 461 ns at 20 fC (`make walkcurve`, doc/results/model_walk_tt.csv), while the function bench gives 82 and 119 ns (clean-clone CI run of fa5023b, extracted core). Before the NMOS reset the model gave 136 ns at 2.4 fC against 106 ns (walk curve of bca8678, CI run of 5671827).

Cause, from reading the fit in `auccfd_measure/model.py`: the model's reset is a single time constant, fitted to the preamplifier's 2.4 fC pulse from 1 ns before the charge to 30 ns after it, where the pulse has fallen only a little. The fit's constant is 146 ns at tt, so it is held to the rise and the first part of the decay and not to the tail that sets the width. The NMOS reset is also not linear: its gate follows `pa` through the bootstrap while the charge arrives, and a large charge returns faster than a small one (the widths grow from 82 to 119 ns from 2.4 to 20 fC in the transistors, against a factor of three in the model).

What it touches: no row judges the width. `model_match` compares the crossing at 2.4 fC (30.2 ps at tt against 100), and the yield bench's trim decides on the peak of `arm`, not on its width. The datasheet's time-over-threshold curve shows the model beside the transistor points, with this said.

Fix, not made: fit the reset to a longer pulse (some hundreds of nanoseconds of the pixel run, which costs its CPU at every corner) with a decay that depends on the charge, or take the width from the transistors alone.
