# Preamplifier noise budget

The preamplifier keeps its cascoded common-source input and its 80 fF feedback capacitor. The reset is now an NMOS, whose thermal-noise coefficient in the kit is 1.0 against the lv PMOS's 1.85, and the series noise has been bought down in the steal, the bias lines, the leakage sink and by a small output load. ENC falls from 289 to 227 e- at tt and from 322 to 256 e- at ff_hot. The enc row is met at tt, ss_cold and ss_hot and still missed at ff_hot by 6 e-. The power-up bench now stops on a simulator time step at ss_hot, which is open (below). The earlier attempts on the reset are in csa-reset-noise.md.

## Changes

| device | before | after | reason |
|---|---|---|---|
| xreset | PMOS 0.5u/4u, bulk on `pa`, gate from a PMOS diode on `vr` | NMOS 0.7u/2u in the feedback cell, bulk on vss | 1.0 instead of 1.85 times 4kT gds0 |
| xgatesource, xgateref | PMOS diode 1u/4u from `vr`, NMOS mirror, 0.5 pF hold | NMOS diode 2u/1u from `vr`, fed 0.1 uA by a copy of the tail reference | gate a diode drop above the replica level, 0.18 V under vdd at ff_hot |
| xboot | none | 38 fF from `vgf` to `pa` | the gate follows `pa` while the charge arrives |
| xrsteal, xrstref | none | rppd 2.1 kohm under the steal, 22 times that under its reference | steal noise falls towards 4kT/R, and the reference noise is no longer copied 20 times over |
| xstsource | 0.75u/0.8u, 5 uA | 3.2u/2.4u, about 6.5 uA | 25 uA more in the input device for gm, less flicker |
| xload | 58.8u, 70 uA | 50.4u, 63 uA | less load gm, the input device keeps the current |
| xcout | none | 45 fF at `pa` | narrows the series noise's band |
| xnbbypass | 1 pF | 3 pF | the `ib_pa` diode's noise at the load |
| xcpdiode, xcnsource | 0.3u/0.8u | 0.9u/2.4u | flicker on `vcp` |
| xrepsink | 7u, 10.5 uA | 8.3u, 13 uA | no DC current through the reset with no leakage |
| xsink, xsinklow | 0.3u/2u | two 0.3u/3u in series | half the leakage at ff_hot with `og` at its rail |

The feedback cell gained a vss port for the reset's bulk, so the loop benches (`pm`, `loops`, `csa_loop`) pass 0 to it. With the reset in the core instead, the loop broken at `pa` no longer held the reset, and the `pm` post stopped with a loop gain below one at 1 kHz.

With no leakage the servo now rests near its low rail at every corner but ss_cold, and the sink and the reset carry under 2.5 nA (ff_hot, where that is the sink's own leakage). Before, `pa` sat a few mV above `in`, the sink and the reset carried 5 to 7 nA, and their shot noise cost about 50 e- at ff_hot. From a few nA of leakage upwards the servo regulates as before.

A large pulse now returns at a rising current, because the reset's gate stays a diode drop above the replica level while `pa` falls. The time over threshold at 20 fC falls from 437 ns to 112 ns at tt, and at 2.4 fC from 106 ns to 72 ns (`function`).

## Results

Every figure is from the schematic, on the cell as committed with this note.

| row | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| enc before, e- | 289.2 | 255.9 | 316.2 | 322.0 |
| enc, e- | 227.3 | 204.5 | 248.7 | 256.3 |
| enc, mV rms at `pa` | 0.403 | 0.398 | 0.408 | 0.404 |
| enc, mV/fC | 11.07 | 12.14 | 10.23 | 9.83 |
| `pa` 10-90% rise at 2.4 fC before, ns | 2.28 | 2.34 | 2.37 | 2.32 |
| `pa` 10-90% rise at 2.4 fC, ns | 2.39 | 2.43 | 2.55 | 2.41 |
| preamp_pm, deg | 97.0 | 99.8 | 96.2 | 97.7 |
| servo_pm, deg | 87.1 | 87.0 | 88.4 | 87.9 |
| function.ok | 1 | 1 | 1 | 1 |
| gain change 20 fC against 2.4 fC, % | 0.65 | 0.61 | 0.14 | 1.77 |
| lowest `pa` at 20 fC, mV | 489 | 255 | 346 | 719 |
| time over threshold at 2.4 fC, ns | 72 | 87 | 101 | 51 |
| time over threshold at 20 fC, ns | 112 | 111 | 163 | 99 |
| servo hold, 2 fC after 20 fC, ps | -23.7 | 10.6 | -32.6 | -27.1 |
| leak_walk, ps | 4.5 | 2.8 | 6.4 | 7.6 |
| powerup.ok | 1 | 1 | no value (time step) | 1 |
| jitter, ps (was 122.3 and 155.1) | 121.4 |  | 154.9 |  |
| walk, ps, no mismatch samples | 121 |  | 261 |  |
| power, uW (was 563) | 592.9 |  |  |  |
| model_match, ps | 26.2 |  |  |  |

Commands: `signoff sim signoff/auccfd.toml BENCH --corner C --out build/runs/v2_BENCH_C`, with `--samples 0` for `walk`. The rise is taken from the enc bench's 2.4 fC transient (`enc_tran.txt`), from the baseline to the lowest `pa`. The jitter row at ss_hot was missed before this change (155.1 ps) and is not made worse by it. The csa_block bench was not run on the final cell.

## Noise at `pa` by device

`make noise-table CORNER=ff_hot` runs the enc bench and then its deck again with a summary per noise source (ngspice `.noise` with a points-per-summary argument), and prints the integrated noise of every preamplifier device, of every other block as a whole and of the bench's own sources. The powers add up to the enc bench's total within 2%, which the script checks. The e- column divides by the same 2.4 fC peak as the enc bench. The make target is not run in CI.

### As it stood (PMOS reset)

ENC 322.0 e- at ff_hot, from `python3 -m auccfd_measure.noise_table build/runs/enc_ff0 ff_hot` on the run of `signoff sim signoff/auccfd.toml enc --corner ff_hot --out build/runs/enc_ff0`, the cell of d341c85.

| source | uV rms | e- rms | share of power | channel thermal uV | induced gate uV | flicker uV |
|---|---|---|---|---|---|---|
| xreset | 307.8 | 196.8 | 37.5% | 303.0 | 54.2 | 2.8 |
| xinput | 280.7 | 179.4 | 31.1% | 242.7 | 119.4 | 74.0 |
| xload | 152.0 | 97.2 | 9.1% | 137.9 | 63.4 | 9.0 |
| xcascode | 110.0 | 70.3 | 4.8% | 102.3 | 38.1 | 12.8 |
| xsteal | 102.8 | 65.7 | 4.2% | 91.8 | 45.6 | 7.6 |
| xloadcas | 76.3 | 48.8 | 2.3% | 69.2 | 31.8 | 4.2 |
| block xbias | 73.7 | 47.1 | 2.2% | 62.4 | 35.9 | 15.8 |
| xsink | 72.7 | 46.5 | 2.1% | 60.3 | 40.0 | 6.1 |
| xstsource | 57.8 | 37.0 | 1.3% | 40.4 | 18.3 | 37.1 |
| block xcfd | 55.1 | 35.2 | 1.2% | 10.6 | 3.7 | 0.0 |
| xcpdiode | 44.8 | 28.7 | 0.8% | 27.8 | 12.6 | 32.9 |
| xcpsink | 39.2 | 25.1 | 0.6% | 31.6 | 18.2 | 14.4 |
| xstdiode | 36.8 | 23.5 | 0.5% | 31.1 | 14.4 | 13.5 |
| block xarm | 34.5 | 22.1 | 0.5% | 24.0 | 21.6 | 0.8 |
| xcnsource | 28.6 | 18.3 | 0.3% | 21.3 | 9.7 | 16.4 |
| xreplica | 28.1 | 18.0 | 0.3% | 23.7 | 12.0 | 9.4 |
| xrepsink | 25.5 | 16.3 | 0.3% | 19.7 | 16.0 | 1.7 |
| xcndiode | 22.4 | 14.3 | 0.2% | 18.3 | 8.8 | 9.6 |
| xgateref | 17.0 | 10.9 | 0.1% | 13.8 | 9.8 | 1.9 |
| xdegen | 15.8 | 10.1 | 0.1% | 15.7 | 0.3 | 0.0 |
| xpairsense | 15.0 | 9.6 | 0.1% | 8.8 | 7.3 | 9.7 |
| xfbmirror | 14.1 | 9.0 | 0.1% | 10.9 | 8.9 | 1.8 |
| block xinject | 14.1 | 9.0 | 0.1% | 14.1 | 0.0 | 0.0 |
| xpairref | 13.6 | 8.7 | 0.1% | 7.9 | 5.4 | 9.7 |
| xrepcascode | 10.8 | 6.9 | 0.0% | 10.4 | 3.0 | 0.6 |
| xmirror | 10.7 | 6.8 | 0.0% | 9.9 | 3.4 | 2.2 |
| xfbdiode | 10.4 | 6.7 | 0.0% | 8.8 | 5.3 | 1.6 |
| other preamplifier devices (each under 10 uV) | 7.8 | 5.0 | 0.0% | 6.1 | 4.1 | 1.9 |
| block xpostamp | 7.5 | 4.8 | 0.0% | 5.8 | 4.5 | 0.2 |
| block xzcd | 4.3 | 2.7 | 0.0% | 2.1 | 3.7 | 0.0 |
| bench | 3.9 | 2.5 | 0.0% | 0.0 | 0.0 | 0.0 |
| total | 502.9 | 321.5 | 100% | | | |

### NMOS reset, its gate bias and the 38 fF bootstrap

ENC 299.9 e- at ff_hot, from `make noise-table CORNER=ff_hot` on a copy of the worktree with the cell at this step.

| source | uV rms | e- rms | share of power | channel thermal uV | induced gate uV | flicker uV |
|---|---|---|---|---|---|---|
| xinput | 278.0 | 177.8 | 35.2% | 239.4 | 117.7 | 77.2 |
| xreset | 236.1 | 150.9 | 25.4% | 234.9 | 22.3 | 7.5 |
| xload | 150.0 | 95.9 | 10.3% | 136.1 | 62.4 | 9.3 |
| xcascode | 109.1 | 69.8 | 5.4% | 101.6 | 37.5 | 13.2 |
| xsteal | 101.4 | 64.9 | 4.7% | 90.5 | 45.0 | 7.9 |
| xsink | 94.6 | 60.5 | 4.1% | 78.4 | 52.0 | 9.7 |
| block xbias | 76.1 | 48.7 | 2.6% | 64.2 | 36.9 | 17.7 |
| xloadcas | 75.6 | 48.3 | 2.6% | 68.5 | 31.5 | 4.2 |
| xstsource | 66.7 | 42.6 | 2.0% | 43.3 | 19.7 | 46.7 |
| xcpdiode | 55.8 | 35.7 | 1.4% | 30.6 | 13.9 | 44.6 |
| block xcfd | 54.5 | 34.8 | 1.4% | 10.4 | 3.6 | 0.0 |
| xcpsink | 44.7 | 28.6 | 0.9% | 34.8 | 20.1 | 19.6 |
| xstdiode | 40.5 | 25.9 | 0.7% | 33.4 | 15.5 | 16.9 |
| block xarm | 34.2 | 21.9 | 0.5% | 23.8 | 21.4 | 0.8 |
| xcnsource | 30.7 | 19.6 | 0.4% | 21.8 | 9.9 | 19.2 |
| xgatesource | 25.6 | 16.4 | 0.3% | 20.7 | 14.9 | 2.0 |
| xcndiode | 23.6 | 15.1 | 0.3% | 18.7 | 9.0 | 11.3 |
| xpairsense | 22.9 | 14.7 | 0.2% | 14.1 | 10.3 | 14.8 |
| xgateref | 22.5 | 14.4 | 0.2% | 17.6 | 13.0 | 5.1 |
| xpairref | 20.9 | 13.3 | 0.2% | 12.3 | 8.1 | 14.8 |
| xdegen | 19.5 | 12.5 | 0.2% | 19.5 | 0.3 | 0.0 |
| xreplica | 18.8 | 12.0 | 0.2% | 5.2 | 2.7 | 17.8 |
| xtaildiode | 17.9 | 11.4 | 0.1% | 14.8 | 9.9 | 1.8 |
| xmirror | 17.7 | 11.3 | 0.1% | 16.6 | 5.2 | 3.3 |
| xtailref | 14.3 | 9.2 | 0.1% | 11.8 | 7.4 | 3.3 |
| block xinject | 14.1 | 9.0 | 0.1% | 14.1 | 0.0 | 0.0 |
| xfbdiode | 13.7 | 8.8 | 0.1% | 11.5 | 6.8 | 3.2 |
| xmirdiode | 10.9 | 7.0 | 0.1% | 9.2 | 5.0 | 2.9 |
| other preamplifier devices (each under 10 uV) | 8.7 | 5.5 | 0.0% | 5.4 | 5.6 | 3.4 |
| block xpostamp | 7.5 | 4.8 | 0.0% | 5.8 | 4.5 | 0.2 |
| bench | 4.8 | 3.0 | 0.0% | 0.0 | 0.0 | 0.0 |
| block xzcd | 4.2 | 2.7 | 0.0% | 2.1 | 3.7 | 0.0 |
| total | 468.4 | 299.5 | 100% | | | |

### Steal degeneration, 3 pF on `nb_pa`, larger `vcp` devices

ENC 291.4 e- at ff_hot, from the same, cell at this step.

| source | uV rms | e- rms | share of power | channel thermal uV | induced gate uV | flicker uV |
|---|---|---|---|---|---|---|
| xinput | 275.4 | 177.7 | 37.3% | 236.5 | 117.8 | 76.3 |
| xreset | 234.5 | 151.3 | 27.0% | 233.3 | 22.2 | 7.5 |
| xload | 152.2 | 98.2 | 11.4% | 135.3 | 69.0 | 9.1 |
| xcascode | 108.8 | 70.2 | 5.8% | 102.1 | 35.5 | 12.4 |
| xsink | 94.0 | 60.7 | 4.3% | 78.0 | 51.7 | 9.8 |
| xloadcas | 75.9 | 49.0 | 2.8% | 68.8 | 31.7 | 4.1 |
| xsteal | 67.3 | 43.4 | 2.2% | 64.8 | 17.6 | 3.4 |
| xrsteal | 54.1 | 34.9 | 1.4% | 0.0 | 0.0 | 0.0 |
| block xcfd | 53.8 | 34.7 | 1.4% | 10.3 | 3.6 | 0.0 |
| block xbias | 46.5 | 30.0 | 1.1% | 38.5 | 22.1 | 14.0 |
| xcpsink | 42.5 | 27.4 | 0.9% | 32.6 | 18.8 | 19.9 |
| xcpdiode | 34.0 | 22.0 | 0.6% | 28.1 | 12.9 | 14.3 |
| block xarm | 33.9 | 21.9 | 0.6% | 23.6 | 21.2 | 0.8 |
| xstsource | 28.2 | 18.2 | 0.4% | 23.2 | 11.1 | 11.6 |
| xgatesource | 25.4 | 16.4 | 0.3% | 20.6 | 14.7 | 2.0 |
| xcnsource | 23.8 | 15.4 | 0.3% | 20.8 | 9.8 | 6.0 |
| xcndiode | 23.1 | 14.9 | 0.3% | 18.2 | 8.8 | 11.2 |
| xpairsense | 23.0 | 14.8 | 0.3% | 14.1 | 10.3 | 14.9 |
| xgateref | 22.4 | 14.4 | 0.2% | 17.5 | 12.9 | 5.1 |
| xpairref | 21.0 | 13.5 | 0.2% | 12.3 | 8.2 | 14.8 |
| xdegen | 19.4 | 12.5 | 0.2% | 19.4 | 0.3 | 0.0 |
| xreplica | 18.7 | 12.0 | 0.2% | 5.0 | 2.6 | 17.8 |
| xtaildiode | 17.8 | 11.5 | 0.2% | 14.8 | 9.8 | 1.8 |
| xmirror | 17.7 | 11.4 | 0.2% | 16.6 | 5.2 | 3.3 |
| xtailref | 14.3 | 9.2 | 0.1% | 11.8 | 7.4 | 3.3 |
| block xinject | 14.0 | 9.1 | 0.1% | 14.0 | 0.0 | 0.0 |
| xfbdiode | 13.7 | 8.8 | 0.1% | 11.4 | 6.8 | 3.2 |
| xrstref | 11.5 | 7.4 | 0.1% | 0.0 | 0.0 | 0.0 |
| other preamplifier devices (each under 10 uV) | 11.4 | 7.4 | 0.1% | 8.2 | 5.1 | 5.7 |
| xmirdiode | 10.9 | 7.0 | 0.1% | 9.3 | 5.0 | 2.9 |
| block xpostamp | 7.4 | 4.8 | 0.0% | 5.7 | 4.4 | 0.2 |
| bench | 4.4 | 2.8 | 0.0% | 0.0 | 0.0 | 0.0 |
| block xzcd | 4.2 | 2.7 | 0.0% | 2.1 | 3.6 | 0.0 |
| total | 451.1 | 291.0 | 100% | | | |

### Replica sink at 8.3u and the stacked leakage sink

ENC 277.8 e- at ff_hot, from the same, cell at this step.

| source | uV rms | e- rms | share of power | channel thermal uV | induced gate uV | flicker uV |
|---|---|---|---|---|---|---|
| xinput | 277.5 | 175.6 | 40.1% | 238.0 | 118.7 | 77.6 |
| xreset | 225.6 | 142.8 | 26.5% | 225.2 | 12.6 | 2.3 |
| xload | 153.3 | 97.0 | 12.2% | 136.3 | 69.4 | 9.3 |
| xcascode | 108.9 | 68.9 | 6.2% | 101.9 | 36.4 | 12.9 |
| xloadcas | 76.4 | 48.4 | 3.0% | 69.3 | 31.9 | 4.2 |
| xsteal | 67.6 | 42.8 | 2.4% | 65.2 | 17.7 | 3.4 |
| xrsteal | 54.5 | 34.5 | 1.5% | 0.0 | 0.0 | 0.0 |
| block xcfd | 54.2 | 34.3 | 1.5% | 10.4 | 3.6 | 0.0 |
| block xbias | 47.7 | 30.2 | 1.2% | 39.3 | 22.6 | 14.9 |
| xsinklow | 46.9 | 29.7 | 1.1% | 45.5 | 11.1 | 1.8 |
| xcpsink | 42.4 | 26.8 | 0.9% | 32.9 | 19.0 | 18.8 |
| block xarm | 34.2 | 21.6 | 0.6% | 23.7 | 21.3 | 0.8 |
| xcpdiode | 34.0 | 21.5 | 0.6% | 28.4 | 13.0 | 13.5 |
| xstsource | 29.2 | 18.5 | 0.4% | 24.1 | 11.5 | 11.8 |
| xsink | 25.1 | 15.9 | 0.3% | 20.7 | 14.1 | 1.1 |
| xcnsource | 24.5 | 15.5 | 0.3% | 21.5 | 10.1 | 6.3 |
| xcndiode | 23.9 | 15.1 | 0.3% | 18.8 | 9.0 | 11.6 |
| other preamplifier devices (each under 10 uV) | 20.9 | 13.2 | 0.2% | 15.0 | 10.6 | 9.6 |
| xgatesource | 15.1 | 9.5 | 0.1% | 9.2 | 11.9 | 0.6 |
| block xinject | 14.1 | 8.9 | 0.1% | 14.1 | 0.0 | 0.0 |
| xrstref | 12.0 | 7.6 | 0.1% | 0.0 | 0.0 | 0.0 |
| xgateref | 11.3 | 7.1 | 0.1% | 7.8 | 7.9 | 1.6 |
| block xpostamp | 7.4 | 4.7 | 0.0% | 5.7 | 4.4 | 0.2 |
| block xzcd | 4.2 | 2.7 | 0.0% | 2.1 | 3.7 | 0.0 |
| bench | 2.0 | 1.3 | 0.0% | 0.0 | 0.0 | 0.0 |
| total | 438.2 | 277.4 | 100% | | | |

### Steal reference at 3.2u (25 uA more in the input device) and the load at 63 uA

ENC 273.6 e- at ff_hot, from the same, cell at this step.

| source | uV rms | e- rms | share of power | channel thermal uV | induced gate uV | flicker uV |
|---|---|---|---|---|---|---|
| xinput | 271.9 | 172.5 | 39.8% | 233.5 | 114.8 | 77.3 |
| xreset | 227.5 | 144.3 | 27.9% | 227.1 | 13.9 | 2.7 |
| xload | 145.5 | 92.3 | 11.4% | 127.9 | 68.8 | 8.6 |
| xcascode | 110.2 | 69.9 | 6.5% | 102.3 | 39.1 | 12.9 |
| xloadcas | 70.2 | 44.5 | 2.7% | 63.9 | 28.9 | 3.2 |
| xsteal | 64.5 | 40.9 | 2.2% | 62.3 | 16.2 | 3.4 |
| block xcfd | 54.0 | 34.2 | 1.6% | 10.3 | 3.7 | 0.0 |
| xrsteal | 52.8 | 33.5 | 1.5% | 0.0 | 0.0 | 0.0 |
| xsinklow | 50.0 | 31.7 | 1.3% | 48.6 | 11.7 | 2.1 |
| xcpsink | 41.9 | 26.6 | 0.9% | 32.8 | 18.9 | 17.9 |
| block xbias | 40.8 | 25.9 | 0.9% | 33.7 | 19.4 | 12.3 |
| block xarm | 34.2 | 21.7 | 0.6% | 23.8 | 21.4 | 0.8 |
| xcpdiode | 33.7 | 21.3 | 0.6% | 28.3 | 13.0 | 12.8 |
| xstsource | 29.0 | 18.4 | 0.5% | 24.5 | 11.7 | 10.2 |
| xsink | 27.1 | 17.2 | 0.4% | 22.3 | 15.2 | 1.3 |
| other preamplifier devices (each under 10 uV) | 22.2 | 14.1 | 0.3% | 16.5 | 10.2 | 10.7 |
| xcnsource | 17.2 | 10.9 | 0.2% | 14.9 | 7.5 | 4.2 |
| xcndiode | 16.4 | 10.4 | 0.1% | 13.1 | 6.3 | 7.7 |
| xgatesource | 15.9 | 10.1 | 0.1% | 10.4 | 12.1 | 0.7 |
| block xinject | 14.5 | 9.2 | 0.1% | 14.5 | 0.0 | 0.0 |
| xgateref | 12.3 | 7.8 | 0.1% | 8.8 | 8.3 | 1.9 |
| xrstref | 10.8 | 6.8 | 0.1% | 0.0 | 0.0 | 0.0 |
| xpairsense | 10.6 | 6.7 | 0.1% | 5.8 | 5.9 | 6.6 |
| block xpostamp | 7.5 | 4.7 | 0.0% | 5.8 | 4.5 | 0.2 |
| block xzcd | 4.2 | 2.7 | 0.0% | 2.1 | 3.7 | 0.0 |
| bench | 2.1 | 1.3 | 0.0% | 0.0 | 0.0 | 0.0 |
| total | 430.8 | 273.3 | 100% | | | |

### 45 fF at `pa`, the committed cell

ENC 256.3 e- at ff_hot, from `python3 -m auccfd_measure.noise_table build/runs/v2_enc_ff_hot ff_hot` on the enc run of the results table.

| source | uV rms | e- rms | share of power | channel thermal uV | induced gate uV | flicker uV |
|---|---|---|---|---|---|---|
| xinput | 249.2 | 158.2 | 38.2% | 212.5 | 104.6 | 76.2 |
| xreset | 227.5 | 144.4 | 31.8% | 227.1 | 12.9 | 2.7 |
| xload | 131.8 | 83.7 | 10.7% | 116.4 | 61.1 | 8.5 |
| xcascode | 95.2 | 60.4 | 5.6% | 88.0 | 34.1 | 12.5 |
| xloadcas | 58.2 | 36.9 | 2.1% | 52.9 | 24.0 | 2.9 |
| xsteal | 55.2 | 35.1 | 1.9% | 53.2 | 14.2 | 3.2 |
| xsinklow | 50.0 | 31.8 | 1.5% | 48.6 | 11.7 | 2.1 |
| xrsteal | 48.1 | 30.5 | 1.4% | 0.0 | 0.0 | 0.0 |
| block xcfd | 47.4 | 30.1 | 1.4% | 9.3 | 3.0 | 0.0 |
| xcpsink | 41.8 | 26.6 | 1.1% | 32.8 | 18.9 | 17.9 |
| block xbias | 40.7 | 25.8 | 1.0% | 33.6 | 19.3 | 12.3 |
| xcpdiode | 33.6 | 21.3 | 0.7% | 28.3 | 12.9 | 12.8 |
| xstsource | 28.9 | 18.3 | 0.5% | 24.5 | 11.4 | 10.2 |
| block xarm | 28.8 | 18.3 | 0.5% | 20.1 | 17.8 | 0.7 |
| xsink | 26.9 | 17.1 | 0.4% | 22.3 | 15.0 | 1.3 |
| other preamplifier devices (each under 10 uV) | 21.6 | 13.7 | 0.3% | 16.2 | 9.5 | 10.7 |
| xcnsource | 17.1 | 10.9 | 0.2% | 14.9 | 7.3 | 4.2 |
| xcndiode | 16.4 | 10.4 | 0.2% | 13.0 | 6.3 | 7.7 |
| xgatesource | 14.8 | 9.4 | 0.1% | 9.9 | 10.9 | 0.7 |
| block xinject | 12.9 | 8.2 | 0.1% | 12.9 | 0.0 | 0.0 |
| xgateref | 11.4 | 7.3 | 0.1% | 8.5 | 7.4 | 1.9 |
| xrstref | 10.8 | 6.8 | 0.1% | 0.0 | 0.0 | 0.0 |
| xpairsense | 10.2 | 6.5 | 0.1% | 5.8 | 5.3 | 6.6 |
| block xpostamp | 6.3 | 4.0 | 0.0% | 4.9 | 3.7 | 0.2 |
| block xzcd | 3.5 | 2.2 | 0.0% | 1.8 | 3.0 | 0.0 |
| bench | 2.0 | 1.3 | 0.0% | 0.0 | 0.0 | 0.0 |
| total | 403.1 | 255.9 | 100% | | | |

## Power-up bench at ss_hot

The power-up bench at ss_hot stops 5.8 us into the supply ramp on "timestep too small", with vdd named as the node (`powerup`, ss_hot, no value). At tt, ss_cold and ff_hot it runs and passes. The row was met before this change, so it is open.

During the ramp `pa` now rises up to 0.3 V above `in`, because with `pa` above `in` the NMOS reset carries no more than its saturation current of some 30 nA, while the input node needs about 60 nA to follow the ramp. The PMOS reset kept `pa` within 26 mV of `in`. Once the ramp ends, `pa` comes down and `arm` fires, and several of the failures sit at such events. The time at which the bench stops moves with small changes, and we have not found the device that stalls it.

| cell | tt | ss_hot |
|---|---|---|
| as committed (63 uA load, 45 fF) | ok | stops at 5.8 us |
| 70 uA load, steal reference 2.9u | | stops at 75 us, 700 nA run |
| the same, bootstrap 31 fF | | stops at 400.1 us, on the charge |
| the same, replica sink 7u | | ok |
| the same, 40 fF at `pa` | stops at 10.2 us | ok |
| first cut: steal degeneration 2.9 kohm, more reference current, 10 fF bootstrap | stops at 50.8 us | |
| a weak PMOS clamp from `pa` to `in` (0.15u/40u) | stops at 8.7 us in a shortened copy of the deck | |

Each is `signoff sim signoff/auccfd.toml powerup --corner C` on the cell named, the ss_hot runs of the bootstrap, replica and 40 fF cells from a copy of the worktree. With the 2.9 kohm degeneration the steal's gate rose to 1.03 V at tt and its reference source left saturation. 2.1 kohm keeps it near 0.89 V. The 70 uA, 40 fF cell gave 262 e- at ff_hot and 255 e- at ss_hot, with every other row that was run met.

## Attempts that were not kept

These ran on copies of the decks that `signoff sim` assembled for the enc, jitter, function and csa_block benches, with only the preamplifier's text replaced. The copies were not committed. ENC is at ff_hot unless another corner is named.

- Input device at half width (48u). ENC rose from 322 to 340 e-. Its own noise did not fall (180 to 184 e-), since gm fell with its capacitance, and the replica, then 1/8 of it, left the servo sink carrying more current.
- NMOS reset with its gate diode's source on `pa`. The reset came to 131 e- against 153 e- for the same sizes with the source on `vr`, but a large pulse then returns at a constant 12 to 25 nA. In `csa_block` the time over threshold at 20 fC reached 826 ns at ff_hot and 1150 ns at ss_cold, and `pa` stayed 23 mV off its baseline after the held 20 fC pulse at 700 nA.
- Bootstrap of 10 fF. The `function` bench's gain at 20 fC came 3.9% under the gain at 2.4 fC at ss_cold (function.ok = 0). 24 fF gave 1.6% and 38 fF 0.65%.
- Cascode at half width, or at l = 0.13u. The first, tried together with the 3 pF bypass, raised ENC from 278 to 284 e- (the load's noise rose), the second lowered the gain from 9.83 to 9.69 mV/fC and gave 259 e- with 156.1 ps of jitter at ss_hot.
- Load at 55 uA with a 50 fF output load. ENC 249.7 e-, but jitter 155.6 ps at ss_hot.
- Output load of 100 fF, 60 fF and 50 fF. With 100 fF and 13 uA more in the input device ENC came to 250 e-, but jitter rose to 125.6 ps at tt and 159.7 ps at ss_hot. With 60 fF and 25 uA more it came to 250 e- with 121.6 ps at tt, and 50 fF gave 155.2 ps at ss_hot. 45 fF is the largest that keeps both jitter figures at or under their old values.

## Where ENC stands

At ff_hot the reset gives 144 e- and the input device 158 e-, and everything else together 141 e-. A 250 e- total leaves 129 e- for the rest, and 225 e- leaves 69 e-. The series terms are white up to the closed-loop bandwidth, so a larger output load would buy the difference, but each 10 fF costs about 0.4% of slope at the zero crossing, and the jitter at ss_hot sits on its old value. The remaining levers are more input current than the 25 uA allowed here, and a post-amplifier whose own noise leaves room for a slower preamplifier.
