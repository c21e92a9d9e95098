# Charges inside the post-amplifier's settling window

## Failure

The settling window of the post-amplifier (doc/notes/cfd-recovery-after-large-charge.md) made the offset loop fast for 0.61 to 0.78 us after every arm fall. The window bench places a 2.4 fC charge 0.25, 0.42 and 0.58 us after the arm fall of a first 20 fC charge, and 0.25 and 0.58 us after that of a first 2.4 fC charge, each followed by a second 2.4 fC charge 1.5 us later. It times every one of them against a lone 2.4 fC charge from the operating point (`settle_shift`, at most 100 ps). With the first window the worst shift was over the limit at three corners:

| corner | shift_ps | worst charge | zp - zn before it |
|---|---|---|---|
| tt | 103 | 1.5 us after the charge at 0.58 us after 20 fC | -8.9 mV |
| ss_cold | 114 | 1.5 us after the charge at 0.42 us after 20 fC | -10.9 mV |
| ss_hot | 133 | 1.5 us after the charge at 0.42 us after 20 fC | -11.2 mV |
| ff_hot | 90 | 1.5 us after the charge at 0.58 us after 20 fC | -7.6 mV |

The ss_hot figure comes from `signoff sim signoff/auccfd.toml window --corner ss_hot` with the extracted core. The other three come from the same deck run by ngspice on the first window's extracted cells, since the bench was finished after the first runs.

## Cause

A deck of the pixel with the extracted core at tt (trim code 15, no leakage, window switches either working or held off) recorded `dp - dn`, `filt_p - filt_n` and `zp - zn` after a 20 fC charge:

- `dp - dn` rises to 1.7 mV some 0.2 us after arm falls and returns over microseconds: 0.85 mV after 1 us, 0.49 mV after 2 us, 0.27 mV after 4 us and 0.14 mV after 8 us. Both outputs overshoot, `dp` by about 1.6 times as much as `dn`, as their pulses differ by the fraction. A `dn` chain 1.67 times as wide (tried on the extracted netlist) halved the peak but not the slow part, and it moved the lone hit by 0.1 ns.
- Without the window the loop filter moves by -1.2 mV during the pulse, and `zp - zn` is still 35 mV high 2 us after arm falls.
- With the window, `filt_p - filt_n` follows `dp - dn` to within 0.1 mV while the window is open. When it shuts, `dp - dn` goes on returning and the loop is slow again: 1.5 us after a charge inside the window that 20 fC opens, `zp - zn` was 7 to 11 mV low, and that charge came 68 to 133 ps early.

A second effect came to light once the window was long. The window's sink (`xdrain`) had its gate on `nb_amp`, and `late` is pulled from its resting level to vdd at every arm rise. That step reached the tails' gates through the sink's gate-drain capacitance, by 1 to 3 mV, while the hit was being timed. The lone hit then depended on the sink's size (7.323 ns, 7.233 ns with a longer sink, 7.361 ns with its gate on an ideal copy of `nb_amp`, all at tt). A charge inside a window, where `late` was already high, saw a smaller step. The fast `armb` edge also reached `nb_amp` through 0.8 fF of wiring. With the sink off `nb_amp`, a 1.5 ns delay of `arm` at the post-amplifier alone still moved the lone hit by 95 ps at ff_hot (63 ps with that 0.8 fF taken out of the netlist), while the same delay at the preamplifier or the discriminator moved it by 54 and 31 ps. After a few large charges the arm comparator fires 1 to 2 ns later than from the operating point (3.45 ns after the charge alone, up to 5.74 ns in the bench at ff_hot), so every step that `arm` sets off in the window logic shifts the hit with it.

## Attempts

All figures are worst shifts from the window bench with the extracted core, one run a corner.

1. A window of about 1.4 us at tt, with the sink on a bias branch of its own (`nb_late`). tt 71 ps, ss_cold 64 ps, ss_hot 86 ps. ff_hot was not run. A 2.4 fC charge 4.1 us after the window shut, which a 20 fC charge had opened, still came 85 ps early at tt (pixel deck), with `zp - zn` 6.4 mV low.
2. The same sink at a quarter of the current, a window of some microseconds. tt 74 ps, ss_cold 49 ps, ss_hot 96 ps, ff_hot 125 ps. The charges now land in a window at every corner and `zp - zn` is within 0.7 mV of its resting level at tt, ss_cold and ff_hot, but the arm-timing effect above remained. A switch four times as long, tried on the extracted netlist, let `zp - zn` lag by 12 mV at 0.25 us after a 2.4 fC charge (0.2 ns late at tt), and an RC stage of 30 kohm and 150 fF ahead of the switches loaded `zp` and `zn` and moved the lone hit by 0.07 ns at tt and 0.12 ns at ff_hot.
3. `armb` falls through a current-starved inverter in 3 to 5 ns, so neither it nor `late` steps sharply while a hit is timed, and `arm` starts shutting the window through an NMOS follower on `settle_b`. tt 31 ps, ss_cold 56 ps, ss_hot 108 ps, ff_hot 47 ps. At ss_hot the charges 0.25 us after the first one came 87 and 108 ps late, with `zp - zn` 6.5 mV high: the loop had not caught up with the tail of the first pulse.
4. As 3, with switches 0.3 um wide. The loop kept up with the tail at ss_hot (those charges at -52 and -36 ps) but every charge inside a window came 50 to 84 ps early at tt, since the loop took more of the leading edge before `arm` rose. tt 84 ps, ss_hot 102 ps.
5. As 3, with switches 0.2 um wide, kept.

## Fix

The window lasts 2.2 to 4.6 us after a 2.4 fC charge over the corners (pixel deck with 10 ns steps, 2.4 fC at 0.1 and 1.0 us, the window timed after the second). `late` runs down into its 100 fF through a sink (`xdrain`, 0.3/12 um) on a bias branch of its own (`xlatesrc` from `pbias` into the diode `xlatediode`), so nothing in the window logic has its gate on `nb_amp`. A charge 1.5 us after one inside a window now lands in the window that this one opens, and the loop has followed `dp - dn` there.

`armb` falls through a starved pull-down (`xarmin` on `xstarve`, which mirrors `nb_late`) in 3 to 5 ns, so that it and `late` no longer kick `nb_amp`, the tails or `arm` while the hit is timed. An NMOS follower on `settle_b` (`xclose`, gate on `arm`) starts shutting an open window at once. The switches are 0.2 um wide.

| device | before | after |
|---|---|---|
| `xdrain` | 0.3/8 um, gate `nb_amp` | 0.3/12 um, gate `nb_late` |
| `xlatesrc`, `xlatediode` | none | 0.3/16 um PMOS from `pbias`, 0.3/1 um NMOS diode |
| `xarmin` | source on vss | source on `starve` |
| `xstarve` | none | 4/1 um NMOS, gate `nb_late` |
| `xclose` | none | 1/0.13 um NMOS, `arm` to `settle_b` |
| `xsetp`, `xsetn` | 0.15/2 um | 0.2/2 um |

The layout places the new NMOS in the tail row with the other window devices and `xlatesrc` in the PMOS source row. The channel above the sinks has two more tracks (`nb_late`, `starve`).

## Figures

Window bench with the extracted core, one run a corner (`signoff sim signoff/auccfd.toml window --corner C`), on the tree of this change. The charge after the shut is from a pixel deck with the same cells and trim code: 20 fC at 0.1 us and 2.4 fC 1.5 us after the window shuts, against the bench's lone charge.

| corner | shift_ps before | shift_ps after | worst charge after | window after 2.4 fC | charge 1.5 us after the shut |
|---|---|---|---|---|---|
| tt | 103 | 42 | at 0.58 us after 20 fC, -42 ps | 3.4 us | -29 ps |
| ss_cold | 114 | 33 | 1.5 us after the one at 0.25 us after 20 fC, -33 ps | 2.2 us | -54 ps |
| ss_hot | 133 | 74 | 1.5 us after the one at 0.25 us after 2.4 fC, -74 ps | 3.4 us | -105 ps |
| ff_hot | 90 | 86 | at 0.58 us after 2.4 fC, -86 ps | 4.6 us | -14 ps |

The bench took 298 s of CPU at tt and 352 s at ss_cold in a last pair of runs on this tree (`/usr/bin/time`, user time, one thread), with the machine's load average near 9 on 8 cores. Runs of the same deck on earlier cells took 183 to 212 s at tt and 190 to 205 s at ss_cold under less load. The trim search takes about a fifth of it, the arm-fall run a tenth.

Rows and benches that must not move, on the same tree:

| bench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| function.ok | 1 | 1 | 1 | 1 |
| function.recovery_shift_ps | 47 | 20 | 116 | -105 |
| loops.offset_pm_deg | 85.6 | 85.3 | 89.7 | 85.5 |
| walk.walk_ps (no mismatch samples) | 130.0 | 203.8 | 269.0 | 68.0 |
| walk.arm_lead_2fc_ns (no mismatch samples) | 2.09 | 1.44 | 1.66 | 1.92 |
| jitter.jitter_ps | 122.5 | 105.6 | 155.1 | 156.5 |
| leakwalk.leak_walk_ps | 1.1 | 0.4 | 1.8 | 4.8 |
| margin.margin_sigma | 4.44 | 4.25 | 4.35 | 4.33 |

On the first window's cells the jitter bench gave 122.3, 105.7, 155.1 and 155.4 ps. At ff_hot the crossing slope fell from 62.0 to 61.6 mV/ns with the same noise, which costs 1.0 ps. The walk bench gave 130.2, 197.6, 262.8 and 69.9 ps on those cells (no mismatch samples), so the walk grew by 6 ps at ss_cold and ss_hot; the arming lead at 2 fC moved by less than 0.01 ns. The noise margin is the same to 0.002 sigma. Power at tt is 563.3 uW. The power-up bench gives ok at every corner (settled after 136, 263, 289 and 131 us). The drawn core passes `signoff run signoff/auccfd_core.toml` (SIGNOFF PASS, DRC and LVS clean, `postamp_gain` 24.1 to 26.0 over the corners, the planted tail-finger fault caught at 33.7).

## What remains

- The hit moves with the moment `arm` rises. Delayed by 1.5 ns at the preamplifier alone (its servo hold) the lone hit moved by 54 ps at ff_hot, and at the discriminator alone by 31 ps. After a few large charges the arm comparator fires 1 to 2 ns later than from the operating point, with the same pulse at `pa` to 0.1 mV. This is most of what is left in the bench at ff_hot and ss_hot. The slowing carries over from one of the bench's sequences to the next, so they are not independent in this: the third to fifth saw `arm` 0.4 to 1.9 ns later than the first two at ff_hot.
- Inside a window at ss_hot, `zp - zn` sits 3.5 mV below its level at the operating point, where the slow loop leaves an offset that the fast loop takes out. When the window shuts, the slow loop returns to its own level, and a charge 1.5 us after a shut that follows 20 fC came 105 ps early at ss_hot in the pixel deck. The bench does not place a charge there.
- With the window logic's kick at every arm rise gone, the walk at ss_cold and ss_hot grew by 6 ps and the jitter at ff_hot by 1.0 ps (156.5 ps, over the specification's limit as before).
- Under the load of these runs the window bench took 5 to 6 CPU minutes a corner, above the 4 minutes that the CI's total allows it. Under less load it took 3 to 3.5 minutes.
- The mismatch samples of the walk bench were not run on this change.
