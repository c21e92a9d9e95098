# CSA reset noise and ENC

The noise budget assumed kT/Cf for the continuous reset, which is 227 uV rms at `pa` for 80 fF. The `csa_block` noise run at tt gives 307 uV from the reset PMOS alone. The kit's lv PMOS model has a thermal-noise coefficient (fnto) of 1.85, where the NMOS model has 1.0. At Vds = 0 the reset is therefore 1.85 x 4kT gds0, and the integrated noise is 1.36 times sqrt(kT/Cf) whatever its resistance. A single PMOS biased at Vds = 0 across an ideal 80 fF capacitor shows the same 309 uV. With 1.8 uV per electron the reset alone costs 170 to 190 e-.

The input device comes next at 270 uV, which includes the same PMOS coefficient. The load follows at 140 uV, then the steal and the cascodes. ENC is 268 e- at tt, 243 e- at ss_cold, 291 e- at ss_hot and 296 e- at ff_hot. The hot corners use the worst-case cap, which makes Cf larger and the gain per electron smaller. ENC misses the 250 e- row except at ss_cold.

We also tried an NMOS reset on a copy of the netlist, with an NMOS gate reference fed by an ideal 80 nA source. It was not put in the cell. ENC came to 245 e- at tt and 266 e- at ss_hot, so the hot corners still miss. Going further means cutting the closed-loop bandwidth, which the rise time does not allow.

## Further attempts

The enc row misses at every corner (the enc bench, 296 e- at tt and 333 e- at ff_hot in the first cut), so we tried three more changes on copies of the cell. Every figure below is from the `csa_block` noise and 2.4 fC runs at tt unless another corner is named. That bench gave 491 uV at `pa` and 268 e- for the cell as it stands.

A breakdown of the 491 uV by device puts the reset at 309 uV and the input device at 274 uV (of which 113 uV is its induced gate noise and 79 uV its flicker noise). The load follows at 147 uV, then the steal and the cascode near 100 uV each. The bias lines together carry about 136 uV, the largest part being the bench's `ib_pa` diode at 79 uV.

1. Rppd filters of 50 kohm in the `nb_pa`, `vcp`, `vcn` and `nst` lines, with the bypass capacitors moved behind them. Noise rose to 505 uV and ENC to 278 e-. The resistors add their own thermal noise on gate lines that hold only their gate capacitance. The noise on a bias line is close to kT/C, so only larger bypass capacitors lower it, and tripling all of them would save an estimated 2.6% of the noise.
2. More input current from the power left over. A wider steal (25.3u for 13.8u) raised the supply current from 203 to 299 uA. The rise went from 1.11 to 0.97 ns, but noise rose to 511 uV and ENC to 276 e-. With the input device also widened to 144u, ENC came to 270 e- at 1.03 ns. The extra gm widens the bandwidth at `pa` about as much as it lowers the input noise density, and the steal's own noise grows with its current.
3. An NMOS reset from `in` to `pa` with a bootstrapped gate. The gate is coupled to `pa` through a MIM capacitor and set at DC through an off PMOS from a replica NMOS diode on `vr`, so a large pulse still returns at a nearly constant current. A 1u by 4u reference needs its gate near `vr` + 0.45 V, which leaves no room for the current source below vdd. Its tau_f came to 556 ns and ENC to 241 e-. A 10u by 1u reference with a 3u by 1u reset kept the source in saturation and gave 244 e- at tt and 265 e- at ff_hot, but tau_f was over 600 ns at tt and 191 ns at ff_hot, and the gain at 20 fC differed from the gain at 2 fC by 3.9% at ff_hot. Even a reset tuned to 100 ns leaves ff_hot near 265 e- in the block bench, and the pixel adds about 10% to that. We kept the PMOS reset.

## Where ENC stands

With the servo hold in the cell the enc bench gives 296 e- at tt, 263 e- at ss_cold, 324 e- at ss_hot and 334 e- at ff_hot, the same as the first cut. The row still misses at every corner.

With the unshaped definition, ENC squared is roughly kT times Cf for the reset, plus a series term that grows with the total input capacitance and with the bandwidth at `pa`. More gm does not lower the series term unless the bandwidth is held, and holding it slows the rise, which the jitter row cannot afford. A smaller Cf lowers both terms, but at ss_cold `pa` already reaches 264 mV at 20 fC (function bench), so 70 fF would leave the load cascode without headroom.

The remaining lever is the bandwidth at `pa`. A loop with a second pole at twice the crossover (about 63 degrees of margin) rises some 1.45 times faster at the same crossover, so the crossover could drop by that factor with the same rise, cutting the series noise power by about 30%. Together with an NMOS reset we estimate about 265 e- at ff_hot from the first cut's 333 e-, so even both changes would leave the row missed there. We have not built it.

The reset has since become an NMOS with its gate on the replica level, and the steps and their noise tables are in csa-noise-budget.md.
