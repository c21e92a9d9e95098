# auccfd

auccfd is the constant-fraction timing front end of one pixel of a hybrid silicon pixel readout chip, on IHP SG13G2 sg13_lv devices at a single 1.2 V supply. It turns the hole current of a 300 um by 300 um pixel on 200 um of silicon into one hit edge whose time does not depend on the charge. A charge-sensitive preamplifier feeds an rppd and cap_cmim CFD filter, a two-stage post-amplifier with an offset loop and a zero-crossing discriminator with non-symmetrical hysteresis. An arming discriminator with a 5-bit trim DAC gates the hit, and a SystemVerilog binary search trims its threshold to 1 fC on injected test charges.

```
        vcal  strobe                                    dly[1:0]
          |     |                                          |
       [inject] 10 fF                                      v
          |                                            +-------+  dp  +---------+  zp  +-----+
 in ------+-------------------> [csa] ---- pa -------->|  cfd  |=====>| postamp |=====>| zcd |----> hit
 sensor 200 fF                   |  ^                  +-------+  dn  +---------+  zn  +-----+
 0..700 nA leakage               |  | leakage servo                  offset loop          ^
                                 |                                                         | arm
                                 +------------------> [arm] -------------------------------+
                                                        ^ thr[4:0]                         |
                                                        |                                  v
                                         strobe ---> [trim] <--------------------------- arm
                                     trim_start ---> (SystemVerilog) ---> thr[4:0], done
```

## Results

All figures below come from the CI run of commit fd184b8 on 2026-12-20 (`signoff run signoff/auccfd.toml`, from `.ci/run` on a clean clone), on schematics with estimated wire loads. No figure comes from an extracted layout or from the model yet. "Worst" is over the four corners tt, ss_cold, ss_hot and ff_hot, and for walk over five mismatch samples at each.

| row | figure | worst | where | limit | status |
|---|---|---|---|---|---|
| function_tt, function | function.ok | 1 | every corner | at least 1 | met |
| trim | function.trim_ok | 1 | every corner | at least 1 | met |
| walk | walk.walk_ps | 1099 ps; 2 runs without a hit | ss_hot sample 3 | at most 800 ps | pending |
| jitter | jitter.jitter_ps | 151.8 ps (119.7 at tt) | ss_hot | at most 150 ps | pending |
| enc | enc.enc_e | 333 e- (296 at tt) | ff_hot | at most 250 e- | pending |
| leak_walk | leakwalk.leak_walk_ps | 2.5 ps | ff_hot | at most 200 ps | met |
| preamp_pm | pm.pm_deg | 96.2 deg | ss_hot | at least 55 deg | met |
| offset_loop_pm | loops.offset_pm_deg | 84.2 deg | ss_cold | at least 60 deg | met |
| servo_pm | loops.servo_pm_deg | 83.9 deg (0 to 700 nA) | ss_cold | at least 60 deg | met |
| power | power.power_uw | 515 uW | tt | at most 650 uW | met |
| zcd_noise_margin (our own row) | margin.margin_sigma | 2.70 sigma | ss_cold | at least 4 | pending |
| arm_sigma, model_match, logic and flow rows | | not built | | | pending |

Without mismatch the walk at tt is 33 ps, with the 2 fC zero crossing at 4.47 ns, 3.7 mV of underdrive at the filter output and arming 1.10 ns ahead of the crossing (`make sim BENCH=walk CORNER=tt SAMPLES=0`, run on the same sources as that CI run). At tt the function bench trims to code 11 at 700 nA, and its hit comes 5.75 ns after a 2.4 fC charge starts and 5.81 ns after a 20 fC one.

The walk and jitter rows ask for the extracted core, which is not drawn yet, so they are judged on the schematic and that stands in `signoff/pending`. Every row that is not met, and every part not built yet, is listed there with its reason and best figure; `signoff run` prints that list.

## Use

Two commands do all the set-up on a fresh machine (Python packages, the trim logic built for d_cosim) and then run:

```
make function     # the whole pixel with its trim logic at tt; prints trim_code, hit_2p4fc_ns, hit_20fc_ns, ok
make test         # pytest, then signoff run on every configuration in signoff/
```

`make sim BENCH=walk CORNER=tt` runs one bench at one corner (`SAMPLES=0` leaves out the mismatch samples), and `make signoff` the whole sign-off of `signoff/auccfd.toml`. CI runs `.ci/run`, which installs the packages of `requirements.txt` and calls `make test`.

The project needs the `signoff` command, the sign-off tool installed on this machine. Its last line is the verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is where this first cut stands. The other tools it uses come with the machine: ngspice 45 with the IHP SG13G2 models under `$PDK_ROOT`, Verilator (through ngspice's `vlnggen` script) and Python 3 with NumPy, SciPy and pytest.

The whole CI (`.ci/run` on a clean clone, commit fd184b8) took 11 minutes 7 seconds of wall time on 8 cores, 77 CPU minutes in all. On 2 cores it needs about 40 minutes.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the pixel top level with its estimated wire loads |
| `rtl/` | the trim search and its d_cosim wrapper |
| `benches/` | the row benches of `signoff/auccfd.toml`, their shared includes, and block benches under `blocks/` |
| `auccfd_measure/` | crossing times, slope, walk, jitter, ENC, phase margin and power from the benches' data files |
| `tests/` | pytest of the measurement code and of both trim searches; `tests/cases/` holds the stand-in circuits |
| `signoff/` | the locked limits, the project's configuration and the pending list |
| `doc/` | the design review table and a note on each design failure met on the way |

## Conventions

The bench pushes 10 uA into each of `ib_pa`, `ib_amp` and `ib_disc`, and 0.1 uA into `ib_fb` and `ib_dac`, from current sources with 10 Mohm in parallel. The 0.1 uA pins sit at 0.15 to 0.29 V, so that resistor takes up to 29 nA of them; the reset and the DAC were sized for the current that arrives. Digital pins are driven through 1 kohm with 200 ps edges, and `hit` and `arm` are loaded with 20 fF and a kit inverter. The datasheet delay code is 2 (`dly1` high, `dly0` low), and every bench uses it.

Every simulation sets `rshunt=1e11 gmin=1e-15`, without which the operating point of the whole pixel failed for some threshold codes and with the trim logic in the circuit (see `doc/notes/pixel-operating-point.md`).
