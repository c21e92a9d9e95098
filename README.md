# auccfd

auccfd is the constant-fraction timing front end of one pixel of a hybrid silicon pixel readout chip, on IHP SG13G2 sg13_lv devices at a single 1.2 V supply. It turns the hole current of a 300 um by 300 um pixel on 200 um of silicon into one hit edge whose time does not depend on the charge. A charge-sensitive preamplifier with an NMOS continuous reset feeds an rppd and cap_cmim CFD filter, a two-stage post-amplifier with an offset loop, which settles fast for a short window after each hit, and a zero-crossing discriminator with non-symmetrical hysteresis. An arming discriminator with a 5-bit trim DAC gates the hit, and a SystemVerilog binary search trims its threshold to 1 fC on injected test charges.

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

## Results

The figures below come from `.ci/run` on a clean clone of commit e1a0de8 with no HOME set (`signoff run` on `signoff/auccfd.toml` and `signoff/auccfd_core.toml`, 2026-12-22); every figure that the clean-clone run of 36557d3 also made came out the same, as in the runs of fa5023b and d7d00fc before it. Both ended with exit 0, SIGNOFF OPEN for `auccfd` with every failing item on the pending list, SIGNOFF PASS for `auccfd_core`, pytest 197 passed. The filter, the post-amplifier and the zero-crossing discriminator are drawn in Magic and simulated as extracted (capacitance only) in every bench of `signoff/auccfd.toml`; the preamplifier, the arming discriminator, injection and bias are schematics with estimated wire loads. "Extracted" below means that mix; "schematic" means every block as a schematic. Where a row has mismatch samples, the cell gives the range over them (five samples for walk and the arming lead, twelve for the arming spreads and 24 for the discriminator's spread, whose cells give the sigma or the highest). The walk over 24 samples a corner comes from another run, `make mismatch` on the cells of 420a84f, which are this release's (`doc/mismatch-walk.md`); its cells give the range over the samples that gave a figure. The datasheet (`doc/datasheet.md`) has the delay-code table, the power split and the curves.

| row | view | tt | ss_cold | ss_hot | ff_hot | limit | status |
|---|---|---|---|---|---|---|---|
| enc, e- | schematic | 217.5 | 196.3 | 237.5 | 244.6 | at most 250 | met |
| jitter, ps | extracted | 115.4 | 100.1 | 144.7 | 138.6 | at most 150 | met |
| walk, ps, five samples | extracted | 31 to 348 | 133 to 417 | 141 to 575 | 52 to 361 | at most 800 | met over these five samples |
| walk, ps, 24 samples (`make mismatch`, outside CI) | extracted | 24 to 1011: sample 16's 2 fC hit 1.0 ns early | 118 to 417; sample 16 gives no 2 fC hit | 141 to 679; sample 16 gives no 2 fC hit | 40 to 627: sample 16's 2 fC hit early, and one trim code higher it fails | at most 800 | missed, pending |
| function, function_tt, trim | extracted | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1 | met |
| leak_walk, ps | extracted | 4.7 | 2.6 | 5.7 | 5.9 | at most 200 | met |
| preamp_pm, deg | schematic | 97.1 | 99.4 | 96.1 | 97.9 | at least 55 | met |
| servo_pm, deg, 7 to 700 nA | schematic | 87.1 | 87.0 | 88.4 | 87.9 | at least 60 | met |
| offset_loop_pm, deg | schematic | 86.1 | 86.0 | 89.9 | 86.1 | at least 60 | met |
| arm_sigma, fC | model, transistor offsets | 0.035 | 0.042 | 0.051 | 0.071 | at most 0.15 | met |
| model_match, ps | model against extracted | 30.2 | 7.8 | 30.1 | 25.8 | at most 100 | met |
| power, uW | extracted | 637.8 | | | | at most 650 | met |
| settle_shift (own row), ps, 2.4 fC 0.25 us or more after `arm` falls | extracted | 38 | 7 | 69 | 65 | at most 100 | met |
| zcd_noise_margin (own row), sigma | extracted | 4.33 | 4.21 | 4.14 | 4.36 | at least 4 | met |
| arm_lead (own row), ns | extracted | 1.48 to 1.73 | 0.98 to 1.18 | 1.26 to 1.70 | 1.85 to 2.04 | at least 0.5 | met |
| powerup (own row), settling with 700 nA | extracted | 1, 154 us | 1, 185 us | 1, 319 us | 1, 131 us | one hit after settling | met |
| zcd_threshold (own row), mV | extracted | 39.9 | 36.8 | 42.2 | 44.5 | 30 to 55 | met |
| zcd_offset (own row), mV, sigma of 24 | extracted | 13.77 | 13.71 | 14.27 | 13.82 | at most 10 | missed, pending |
| zcd_fire_spread (own row), mV, highest of 24 | extracted | 70.8 | 68.6 | 73.8 | 76.7 | at most 55 | missed, pending |
| arm_lsb (own row), fC | schematic, as the model takes it | 0.155 | 0.113 | 0.179 | 0.214 | 0.1 to 0.25 | met |
| walk_stretch, ps | extracted | 31 to 348 | 133 to 417 | 141 to 575 | 52 to 361 | 300, printed | missed |
| jitter_stretch, ps | extracted | 115.4 | 100.1 | 144.7 | 138.6 | 80, printed | missed |
| arm_sigma_untrimmed, fC | schematic | 0.56 | 0.50 | 0.62 | 0.64 | 0.15, printed | missed |

The trim logic's rows (0 failures in the Verilator bench, 0 unknown bits after reset in Icarus) and the OpenROAD flow's (0.41 ns of slack at the slow library corner, 0.17 ns at the fast one, no violation, 5% derate) are met in the same run. The function bench also holds the preamplifier's gain change at 20 fC and 1.08 V to 0.37, 1.01, 0.14 and 2.53% (3% allowed) and trims to codes 15, 18, 16 and 14. The walk bench prints the chain delay from the filter's crossing to `hit`: 2.2 to 3.3 ns at 2 fC and 2.2 to 2.7 ns at 20 fC over the samples, against the plan's 1.5 ns. The plan's aims that are not reached: 225 e- of ENC (met at tt and ss_cold), 130 ps of jitter (missed at ss_hot and ff_hot) and 500 ps of walk (575 ps at ss_hot sample 1 of five).

`signoff/auccfd_core.toml` holds the drawn core alone: zero DRC errors and an LVS match for all three cells, one row on each block on its own extracted netlist (the filter's 2 fC crossing, the post-amplifier's gain, the discriminator's delay), and a planted layout fault. It ends SIGNOFF PASS in the same run.

![Layout of the drawn core](doc/core-layout.png)

The core's layout (`make plot`), from left to right the CFD filter, the post-amplifier and the zero-crossing discriminator.

Every row that is not met, and every part not built yet, is listed in `signoff/pending` with its reason and best figure; `signoff run` prints that list. In this release it holds the 16-pixel column's rows, which wait for the column, the two crossed-corner misses, the walk row over 24 mismatch samples (`mismatch_walk`, outside CI), and the discriminator's spread over 24 mismatch samples (`zcd_offset` and `zcd_fire_spread`), which five samples had hidden and which seven recorded attempts did not mend: the best took the settling-window row past its limit, and the signal pair behind cascodes brought the spread to 5 mV rms but still lost or mistimed 2 fC hits in whole-pixel samples (doc/notes/zcd-mismatch-firing.md). The walk row is not met over 24 samples a corner (`make mismatch` on the cells of 420a84f, doc/mismatch-walk.md): at tt sample 16's 2 fC hit comes 1.0 ns early (1011 ps of walk), and at ss_cold and at ss_hot the same sample gives no 2 fC hit. At ff_hot its 2 fC hit comes early as well, 1.66 ns after the filter's crossing where the other samples take 2.18 to 3.04 ns; at its trim code of 11 it walks 627 ps, and with the trim code one step higher (12, in one run of the same sample with the search's result forced) it fails the walk row. Three samples lost a trim trial to an operating point or to `arm` high before the strobe. The best attempt (commit 91e29f9) held every sample it measured within 585 ps (91 of 96). Four planted faults (`tests/faults/`, each a patch applied to a copy) are caught in the same run: the discriminator's threshold resistor drawn at the wrong length (row `zcd_threshold`), a post-amplifier tail drawn with the wrong finger width (the core's gain row), the trim logic dropping a bit on a tie of K/2 strobes (`logic_bench`), and the arming DAC's reference resistor drawn four times too long, which moves the model's DAC step (`arm_lsb`).

The block benches, and the whole pixel's function bench and nominal walk, also ran at crossed corners outside CI (`make crossed`, recorded in `doc/crossed-corners.md` with its commit): slow and cold at 1.32 V, the slow corners with the other passives, and fast and hot at 1.08 V. The whole pixel's walk is at most 511 ps at every crossing. Two block rows missed there and are listed as pending: the 2 fC zero crossing behind the filter, taken at the post-amplifier output, at 5.78 ns at ff, 70 C and 1.08 V (plan window 3.0 to 4.5 ns; 5.22 ns at tt), and the post-amplifier's gain of 18.3 at ss and 70 C with low-resistance passives. At that second crossing the function bench gave no value: with 700 nA its two 2 fC charges raise `arm` and give no hit.

## Use

Two commands do all the set-up on a fresh machine (Python packages, the trim logic built for d_cosim) and then run:

```
make function     # the whole pixel with its trim logic at tt; prints trim_code, hit_2p4fc_ns, hit_20fc_ns, ok
make test         # pytest, the core layout, then signoff run on every configuration in signoff/
```

`make sim BENCH=walk CORNER=tt` runs one bench at one corner (`SAMPLES=0` leaves out the mismatch samples), and `make signoff` the whole sign-off of `signoff/auccfd.toml`. `make layout` draws the core with Magic in batch from `layout/` into `build/layout/`, `make plot` makes the layout picture, `make crossed` runs the block benches at the crossed corners and rewrites `doc/crossed-corners.md`, and `make mismatch` runs the whole pixel's walk over 24 mismatch samples at each corner and rewrites `doc/mismatch-walk.md`. `make noise-table CORNER=ff_hot` prints the noise at `pa` by device from the enc bench, and `python3 -m auccfd_measure.zcd_noise_table FOLDER` the noise at the discriminator input by device from the folder of a jitter run at one corner (for example `build/signoff/auccfd/spec/jitter/ss_hot`). `make model` compiles the Verilog-A model, `make logic` runs the trim logic's testbench and reset test, and `make flow` takes the trim logic through the OpenROAD flow. The longer model runs are make targets whose results are committed under `doc/results/`: `make walkcurve` (the fitted model from 1 to 100 fC at tt) and `make yield300` (the threshold before and after trim over 300 mismatch samples at tt). `make results RUN=...` records the transistor figures that the datasheet plots take from a sign-off run, and `make datasheet-plots` draws them. CI runs `.ci/run`, which installs the packages of `requirements.txt` and calls `make test`.

The project needs the `signoff` command, the sign-off tool installed on this machine. Its last line is the verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is where the pixel stands. The other tools it uses come with the machine: ngspice 45 with the IHP SG13G2 models under `$PDK_ROOT`, OpenVAF for the model, Magic with the kit's rc file and KLayout's Python module (`$PYTHON_EXE`) for the layout, Verilator (through ngspice's `vlnggen` script and for the logic testbench), Icarus Verilog, the OpenROAD flow scripts under `$FLOW_HOME` with Yosys and OpenROAD, and Python 3 with NumPy, SciPy, pytest and matplotlib.

The whole CI (`.ci/run` on a clean clone of commit e3bc6b6, with no HOME set, under `/usr/bin/time -v`, on an otherwise idle machine) took 26 minutes 4 seconds of wall time on 8 cores and 184.0 CPU minutes (10923 s of user and 115 s of system time), within the 200 CPU minutes it aims at but not the 30 minutes; on 2 cores it would need about 92 minutes, inside the 120 minutes at which CI stops. The run of e1a0de8, whose benches are the same, took 212.0 CPU minutes and 36 minutes with `make mismatch` running beside it for its first 23 minutes. Against 36557d3 (160.0 CPU minutes) the discriminator block bench runs 24 samples a corner in place of 5. The same figure moves with the machine by some 15%: with the benches of fa5023b it was 174.8 CPU minutes in one run and 204.0 in another. In the run of c58da85 (196 CPU minutes, timed by its run folders) the walk bench's twenty mismatch runs took about a third, and each operating point of the whole pixel, which ngspice finds only by gmin or source stepping, takes 4 to 34 s of a run (doc/notes/bench-time-steps.md). A run of commit 468fa4a (a clean clone, no HOME, `/usr/bin/time -v`, idle machine), whose cells and CI benches are those of e3bc6b6 (the commits between them changed the cells and brought them back, and changed `make mismatch`, which CI does not run), ended the same way with pytest 202 passed and the same figures, in 27 minutes 53 seconds and 196.2 CPU minutes (11653 s of user and 121 s of system time). A later run, of 4f252d8 (the same cells and CI benches, one more note), on a machine with 8 cores of an AMD EPYC, gave the same verdicts and figures in 11 minutes 17 seconds and 74.7 CPU minutes (4413 s of user and 71 s of system time); the processors of the earlier runs were not recorded.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the pixel top level with the estimated wire loads of the blocks not drawn |
| `layout/` | the Magic Tcl scripts that draw the core from the kit's device generators, and the scripts that fix up and plot its GDS |
| `models/` | the behavioural Verilog-A model of the pixel, compiled by OpenVAF |
| `corners/` | the crossed-corner configuration run by `make crossed` |
| `rtl/` | the trim search and its d_cosim wrapper |
| `verif/` | the trim logic's self-checking testbench, its arming model and the Icarus reset test |
| `flow/` | the OpenROAD flow of the trim logic: configuration, constraints, report and the script that runs it |
| `benches/` | the row benches of `signoff/auccfd.toml`, their shared includes, and block benches under `blocks/` |
| `auccfd_measure/` | crossing times, slope, walk, jitter, ENC, phase margin and power from the benches' data files; the model's fit and yield benches; the logic and flow benches; the record and plot scripts |
| `tests/` | pytest of the measurement code, the fits and both trim searches; `tests/cases/` holds the stand-in circuits and report excerpts, `tests/faults/` the planted faults |
| `signoff/` | the locked limits, the pixel's and the core's configurations and the pending list |
| `doc/` | the datasheet, the design review table, a note on each design failure met on the way, and under `results/` the recorded model and transistor figures that the datasheet's plots read |

## Conventions

The bench pushes 10 uA into each of `ib_pa`, `ib_amp` and `ib_disc`, and 0.1 uA into `ib_fb` and `ib_dac`, from current sources with 10 Mohm in parallel. The 0.1 uA pins sit at 0.15 to 0.29 V, so that resistor takes up to 29 nA of them; the reset and the DAC were sized for the current that arrives. Digital pins are driven through 1 kohm with 200 ps edges, and `hit` and `arm` are loaded with 20 fF and a kit inverter. The datasheet delay code is 1 (`dly1` low, `dly0` high), and every pixel bench uses it. The filter's block benches (`cfd_block`, `core_cfd`) default to code 2, where the filter's own crossing row is defined.

Every simulation sets `rshunt=1e11 gmin=1e-15`, without which the operating point of the whole pixel failed for some threshold codes and with the trim logic in the circuit (see `doc/notes/pixel-operating-point.md`).
