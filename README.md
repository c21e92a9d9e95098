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

### This design on a clean clone

The preamplifier's noise, the chain after the filter and the settling window were redesigned after the run that the table below comes from. `.ci/run` on a clean clone of commit e0bc04d (with no HOME set) failed: 29 min 13 s of wall time on 8 cores and 209 CPU minutes (`/usr/bin/time -v`) before it stopped at the end of `signoff/auccfd.toml`, so the core configuration did not run. Its figures, all from that run, extracted core unless named:

| row | tt | ss_cold | ss_hot | ff_hot | limit | status |
|---|---|---|---|---|---|---|
| enc (schematic), e- | 217.5 | 196.3 | 237.5 | 244.6 | at most 250 | met |
| jitter, ps | 115.4 | 100.1 | no value | 138.6 | at most 150 | ss_hot: the noise analysis's operating point (zp at 0.359 V) is not the transient's (0.678 V), which the post refuses |
| walk, ps, five samples | 36 to 348, sample 2 no value | 133 to 417 | 141 to 575 | 57 to 361, sample 2 no value | at most 800 | two samples' trim ended on a code whose arm rests fired |
| settle_shift (own row), ps | 38 | 5 | 68 | 65 | at most 100 | met |
| function.ok, gain change at 20 fC | 1, 0.37% | 1, 1.02% | 1, 0.14% | 1, 2.53% | 1, 3% | met |
| leak_walk, ps | 4.2 | 2.4 | 5.8 | 5.9 | at most 200 | met |
| preamp_pm, deg | 97.1 | 99.4 | 96.1 | 97.9 | at least 55 | met |
| servo_pm, deg | 87.1 | 87.0 | 88.4 | 87.9 | at least 60 | met |
| offset_loop_pm, deg | 86.1 | 86.0 | 28.9 | 86.1 | at least 60 | missed at ss_hot, with the operating point from ngspice's transient fallback |
| zcd_noise_margin, sigma | 4.33 | 4.21 | 4.14 | 4.36 | at least 4 | met |
| powerup (own row) | 1 | 1 | 1 | no value | 1 | ff_hot stops on a time step (doc/notes/bench-time-steps.md) |
| power, uW | 637.8 | | | | at most 650 | met |

The planted threshold-resistor fault's patch no longer applied to the discriminator's new lines in that run; it has been rebased since, and not run again. After that run the pixel and block benches got a guess for the post-amplifier's first-stage outputs and the offset loop's filter (`benches/harness.inc`, `benches/loads.inc`), since the failures at ss_hot and the two walk samples came from operating points that fell into a state with `zp` and `zn` at the rails. With it, `signoff sim signoff/auccfd.toml BENCH --corner C` gave jitter 144.7 ps at ss_hot, the offset loop's margin 89.9 degrees at ss_hot, and walk 30.7 and 51.5 ps for tt and ff_hot sample 2 (`--samples 2`), each with a valid trim. The power-up row at ff_hot and the CPU budget are still open, and the whole of `.ci/run` has not been run again. The figures of each block's change are in doc/notes/csa-noise-budget.md, doc/notes/chain-speed.md and doc/notes/postamp-window-charges.md.

### The run before this design

The filter, the post-amplifier and the zero-crossing discriminator are drawn in Magic and simulated as extracted (capacitance only) in every bench of `signoff/auccfd.toml`; the preamplifier, the arming discriminator, injection and bias are schematics with estimated wire loads. The figures below come from the CI run of commit 5671827 on 2026-12-21 (`.ci/run` on a clean clone, `signoff run signoff/auccfd.toml`). "Worst" is over the four corners tt, ss_cold, ss_hot and ff_hot, and for walk, the arming lead and the arming spreads over the mismatch samples at each (five for walk, twelve for the spreads). The datasheet (`doc/datasheet.md`) has every corner, the delay-code table, the power split and the curves.

| row | figure | view | worst | where | limit | status |
|---|---|---|---|---|---|---|
| function_tt, function | function.ok | extracted core | 1: a 2 fC charge 1.5 us after 20 fC at 700 nA hits within -197 to 107 ps of a lone one | every corner | at least 1 | met |
| trim | function.trim_ok | extracted core | 1 | every corner | at least 1 | met |
| walk | walk.walk_ps | extracted core | 708 ps (56 ps at best) | ss_hot sample 4 | at most 800 ps | met |
| jitter | jitter.jitter_ps | extracted core | 155 ps (122 at tt, 106 at ss_cold, 155 at ss_hot) | ff_hot | at most 150 ps | pending |
| enc | enc.enc_e | schematic | 322 e- (289 at tt) | ff_hot | at most 250 e- | pending |
| leak_walk | leakwalk.leak_walk_ps | extracted core | 4.7 ps | ff_hot | at most 200 ps | met |
| arm_sigma | yield.trimmed_fc, sigma of twelve samples | model, transistor offsets | 0.069 fC | ss_hot | at most 0.15 fC | met |
| arm_sigma_untrimmed (stretch) | yield.untrimmed_fc, sigma of twelve samples | schematic | 0.64 fC | ff_hot | 0.15 fC, printed | missed |
| preamp_pm | pm.pm_deg | schematic | 96.9 deg | ss_hot | at least 55 deg | met |
| offset_loop_pm | loops.offset_pm_deg | schematic | 85.3 deg | ss_cold | at least 60 deg | met |
| servo_pm | loops.servo_pm_deg | schematic | 84.1 deg (0 to 700 nA) | ss_cold | at least 60 deg | met |
| power | power.power_uw | extracted core | 563 uW | tt | at most 650 uW | met |
| model_match | model.dt_ps | model against extracted core | 21 ps (9 to 21) | ff_hot | at most 100 ps | met |
| logic_bench, logic_reset | logic.failures, logic.reset_unknowns | Verilator, Icarus | 0, 0 | | 0 | met |
| flow_slow_slack, flow_fast_slack | flow.slow_slack_ns, flow.fast_slack_ns | OpenROAD, routed, 5% derate | 0.41 ns, 0.17 ns (hold) | | at least 0 | met |
| flow_violations, flow_derate | flow.violations, flow.derate_pct | OpenROAD | 0, 5% | | 0, at least 5% | met |
| zcd_noise_margin (our own row) | margin.margin_sigma | extracted core | 4.25 sigma | ss_cold | at least 4 | met |
| arm_lead (our own row) | walk.arm_lead_2fc_ns | extracted core | 1.18 ns | ss_hot sample 2 | at least 0.5 ns | met |
| powerup (our own row) | powerup.ok | extracted core | 1, settled within 289 us | every corner | at least 1 | met |
| zcd_threshold (our own row) | zcd_block.threshold_mv | extracted | 36.7 to 44.5 mV | ss_cold, ff_hot | 30 to 55 mV | met |
| zcd_offset (our own row) | zcd_block.return_mv, sigma of five samples | extracted | 1.96 mV | ss_hot | at most 10 mV | met |
| arm_lsb (our own row) | yield.lsb_fc | schematic, as the model takes it | 0.116 to 0.215 fC | ss_cold, ff_hot | 0.1 to 0.25 fC | met |

`signoff/auccfd_core.toml` holds the drawn core alone: zero DRC errors and an LVS match for all three cells, one row on each block on its own extracted netlist (the filter's 2 fC crossing, the post-amplifier's gain, the discriminator's delay), and a planted layout fault. It ends SIGNOFF PASS in the same run. The discriminator's extracted delay is 1584 to 1653 ps against 1193 to 1375 ps on the schematic (limit 1700 ps), so its margin is small at ss_hot.

![Layout of the drawn core](doc/core-layout.png)

The core's layout (`make plot`), from left to right the CFD filter, the post-amplifier and the zero-crossing discriminator.

Every row that is not met, and every part not built yet, is listed in `signoff/pending` with its reason and best figure; `signoff run` prints that list. Four planted faults (`tests/faults/`, each a patch applied to a copy) are caught in the same run: the discriminator's threshold resistor drawn at the wrong length (row `zcd_threshold`), a post-amplifier tail drawn with the wrong finger width (the core's gain row), the trim logic dropping a bit on a tie of K/2 strobes (`logic_bench`), and the arming DAC's reference resistor drawn four times too long, which moves the model's DAC step (`arm_lsb`).

The block benches also ran at crossed corners outside CI (`make crossed`, recorded in `doc/crossed-corners.md` with its commit): slow and cold at 1.32 V, the slow corners with the other passives, and fast and hot at 1.08 V. Two rows missed there and are listed as pending: the filter's 2 fC crossing at 4.86 ns at ff, 70 C and 1.08 V (plan window 3.0 to 4.5 ns), and the post-amplifier's gain of 17.8 at ss and 70 C with low-resistance passives.

## Use

Two commands do all the set-up on a fresh machine (Python packages, the trim logic built for d_cosim) and then run:

```
make function     # the whole pixel with its trim logic at tt; prints trim_code, hit_2p4fc_ns, hit_20fc_ns, ok
make test         # pytest, the core layout, then signoff run on every configuration in signoff/
```

`make sim BENCH=walk CORNER=tt` runs one bench at one corner (`SAMPLES=0` leaves out the mismatch samples), and `make signoff` the whole sign-off of `signoff/auccfd.toml`. `make layout` draws the core with Magic in batch from `layout/` into `build/layout/`, `make plot` makes the layout picture, and `make crossed` runs the block benches at the crossed corners and rewrites `doc/crossed-corners.md`. `make noise-table CORNER=ff_hot` prints the noise at `pa` by device from the enc bench, and `python3 -m auccfd_measure.zcd_noise_table FOLDER` the noise at the discriminator input by device from the folder of a jitter run at one corner (for example `build/signoff/auccfd/spec/jitter/ss_hot`). `make model` compiles the Verilog-A model, `make logic` runs the trim logic's testbench and reset test, and `make flow` takes the trim logic through the OpenROAD flow. The longer model runs are make targets whose results are committed under `doc/results/`: `make walkcurve` (the fitted model from 1 to 100 fC at tt) and `make yield300` (the threshold before and after trim over 300 mismatch samples at tt). `make results RUN=...` records the transistor figures that the datasheet plots take from a sign-off run, and `make datasheet-plots` draws them. CI runs `.ci/run`, which installs the packages of `requirements.txt` and calls `make test`.

The project needs the `signoff` command, the sign-off tool installed on this machine. Its last line is the verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is where the pixel stands. The other tools it uses come with the machine: ngspice 45 with the IHP SG13G2 models under `$PDK_ROOT`, OpenVAF for the model, Magic with the kit's rc file and KLayout's Python module (`$PYTHON_EXE`) for the layout, Verilator (through ngspice's `vlnggen` script and for the logic testbench), Icarus Verilog, the OpenROAD flow scripts under `$FLOW_HOME` with Yosys and OpenROAD, and Python 3 with NumPy, SciPy, pytest and matplotlib.

The whole CI (`.ci/run` on a clean clone of commit 5671827, with no HOME set) took 26 minutes 28 seconds of wall time on 8 cores and 187 CPU minutes, within the 30 minutes it aims at, with pytest 160 passed, SIGNOFF OPEN for `auccfd` and SIGNOFF PASS for `auccfd_core`. The commits after it change documents and recorded results, merge two same-shaped checks of the logic bench's log into one helper (its output unchanged; `make logic` and pytest were run on it) and two tests into one. The walk bench's twenty mismatch runs take a third of it; the model, yield, logic and flow benches and the four faults add about 6 minutes. On 2 cores it would need about 95 minutes.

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
