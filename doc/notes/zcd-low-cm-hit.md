# zcd: lost hits at the low input common mode

A hit needs the converter to lift `cmp` through the threshold of the first buffer (xbfn, xbfp) for long enough that `trig` sets `seen`. xbfp went from 1 to 4 um in the speed change (`doc/notes/chain-speed.md`), and against a 0.5 um xbfn that threshold sat high, and on a small underdrive `cmp` only just reached it. In `zcd_block` the smallest firing underdrive was 92 to 104 mV at ss_cold against the bench's 105 mV, so a sample whose static threshold was a few millivolts high had almost no margin, and the low common mode (vdd - 0.45 V) took the rest.

## Cause

The failing sample's deck (`signoff sim signoff/auccfd.toml zcd_block --corner ss_cold`, extracted core) was copied and rerun with the inner nodes saved. At ss_cold sample 1:

| quantity | cm = vdd - 0.35 V | cm = vdd - 0.45 V |
|---|---|---|
| signal tail Vds (`tsig`) | 251 mV | 168 mV |
| signal pair Vgs | 479 mV | 462 mV |
| first stage gain, zp - zn to op - on | 2.08 | 2.04 |
| static threshold | 43.2 mV | 44.8 mV |
| smallest firing underdrive | 103.7 mV | 107.7 mV |

The tail keeps enough headroom at the low common mode, and the first stage's gain hardly moves. The low common mode costs only 4 mV of firing underdrive, which is the margin the sample had left. At 105 mV and the low common mode, `cmp` rose to 0.84 V and `trigb` fell to 0.27 V, but `trig` peaked at 0.66 V for about 0.3 ns and `seen` never set.

The first-stage levers were tried on the same deck, with the extracted netlist edited, and did less than the buffer:

| change | gain | smallest firing underdrive at vdd - 0.45 V |
|---|---|---|
| none | 2.04 | 107.7 mV |
| signal and threshold pairs 6/0.25 um (the old current density) | 2.49 | 113.0 mV |
| pairs 4.5/0.25 um | 2.31 | 110.4 mV |
| first loads 25k | 2.49 | 106.4 mV |
| xbfn 1 um | 2.04 | 99.7 mV |

The wider pairs raise the gain and the tail's Vds (207 mV at 6 um), but their capacitance on `zp`, `zn`, `on` and `op` slows the stage more than the gain helps.

## Change

xbfn goes from 0.5/0.13 um to 1.5/0.13 um, which lowers the buffer's threshold. Nothing else changes. On copies of the generated decks with the extracted netlist edited (samples 1 and 4 at ss_hot, low common mode hit after the crossing):

| xbfn | ss_cold s1, underdrive (nominal cm) | ss_cold s1, large charge delay | ss_hot s1, low cm hit | ss_hot s4, low cm hit |
|---|---|---|---|---|
| 0.5 um | 103.7 mV | 1174 ps | none | none |
| 1 um | 95.9 mV | 1182 ps | none | 1190 ps |
| 1.5 um | 93.3 mV | 1196 ps | 1323 ps | 1094 ps |
| 2 um | 91.7 mV | 1209 ps | 1176 ps | no static threshold |

At 2 um the static threshold at ss_hot sample 4 could not be measured. In the DC sweep the converter's `cmp` stops at about 0.54 to 0.59 V at ss_hot, because `o1` cannot fall far below the diode voltage with `tcmp` near 0.4 V. The bench measures at vdd/2, so a lower buffer threshold left `cmp` parked just under it. That narrow high level at ss_hot is also why 1.5 um is taken rather than more.

A wider converter pair (xcmp1, xcmp2 at 2 um) to lower `tcmp` raised the threshold at ss_hot sample 4 to 50 mV and lost the low common mode hit, so it was dropped.

## Results

Extracted core, at commit 8c9bc0a. Every `zcd_block` sample now gives its figures at every corner.

| corner | zcd_offset (sigma of 5) | zcd_threshold | low common mode hit, nominal | smallest firing underdrive, samples | command |
|---|---|---|---|---|---|
| tt | 6.41 mV | 39.9 mV | 1396 ps | 25.8 to 89.5 mV | `signoff sim signoff/auccfd.toml zcd_block --corner tt --out build/runs/zb_tt -j 1` |
| ss_cold | 6.53 mV | 36.8 mV | 1274 ps | 21.9 to 93.3 mV | `signoff sim signoff/auccfd.toml zcd_block --corner ss_cold --out build/runs/zb_ss_cold -j 1` |
| ss_hot | 7.16 mV | 42.2 mV | 1183 ps | 26.3 to 101.9 mV | `signoff sim signoff/auccfd.toml zcd_block --corner ss_hot --out build/runs/zb_ss_hot -j 2` |
| ff_hot | 6.30 mV | 44.5 mV | 1369 ps | 30.8 to 93.0 mV | `signoff sim signoff/auccfd.toml zcd_block --corner ff_hot --out build/runs/zb_ff_hot -j 1` |

The other rows:

| row | figure | before | command |
|---|---|---|---|
| jitter | 113.0 ps (tt), 136.6 ps (ff_hot) | 117.2, 138.5 ps | `signoff sim signoff/auccfd.toml jitter --corner C --out build/runs/jit_C` |
| jitter at ss_hot | not measured, the pixel's operating point fails | 143.6 ps | same, `--corner ss_hot` |
| zcd_noise_margin | 4.37 sigma (ss_cold), 4.31 sigma (ss_hot) | 4.13, 4.22 sigma | `signoff sim signoff/auccfd.toml margin --corner C --out build/runs/mar_C` |
| zcd_delay | 1401 (tt), 1348 (ss_cold), 1227 (ss_hot), 1373 (ff_hot) ps | 1105 to 1317 ps | `signoff run signoff/auccfd_core.toml -j 1 --out build/runs/core_signoff`, SIGNOFF PASS with DRC, LVS and the fault |

The jitter run at ss_hot stops in the operating point after gmin and source stepping, and then in the transient operating point. The same deck with the discriminator's extracted netlist from the commit before this change stops in the same way, so the failure comes from the cells merged since commit 49dbb10 and not from this change. It is not mended here.

The lower buffer threshold costs delay on the slow edge. In `zcd_block` at ss_cold without mismatch the small charge (0.1 V/ns) took 1349 ps against 1105 ps before, and the large charge 1223 ps against 1182 ps. On a slow return `cmp` falls at a rate set by the input, so it needs more input to reach the lower threshold. The jitter at tt and ff_hot is a little lower than before, and `zcd_delay` stays inside 1700 ps. The chain delay of the jitter bench was not compared.

The discriminator's idle current does not change, since xbfn only conducts while `cmp` is high (67.42 uA in `zcd_block` at ss_cold without mismatch, before and after). The pixel takes 637.8 uW at tt, of which the discriminator takes 84.6 uW (`signoff sim signoff/auccfd.toml power power_split --corner tt --out build/runs/pow_tt -j 2`).

## Open points

- At ss_hot sample 1 the margin stays small: the smallest firing underdrive is 101.9 mV and the low common mode hit comes 1382 ps after the crossing.
- Sample 2 draws 114 to 195 uA at zero input and returns at -0.5 to -1.5 mV over the corners (121 uA at ss_cold before this change too). Its operating point at zero input is the fired state, since its offset exceeds the 8 mV between the reference and the return tap.
- The converter's high level at ss_hot (`cmp` near 0.6 V at DC) leaves little room for any further change to the buffer.
