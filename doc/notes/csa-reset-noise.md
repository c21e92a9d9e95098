# CSA reset noise and ENC

The noise budget assumed kT/Cf for the continuous reset, which is 227 uV rms at `pa` for 80 fF. The `csa_block` noise run at tt gives 307 uV from the reset PMOS alone. The kit's lv PMOS model has a thermal-noise coefficient (fnto) of 1.85, where the NMOS model has 1.0. At Vds = 0 the reset is therefore 1.85 x 4kT gds0, and the integrated noise is 1.36 times sqrt(kT/Cf) whatever its resistance. A single PMOS biased at Vds = 0 across an ideal 80 fF capacitor shows the same 309 uV. With 1.8 uV per electron the reset alone costs 170 to 190 e-.

The input device comes next at 270 uV, which includes the same PMOS coefficient. The load follows at 140 uV, then the steal and the cascodes. ENC is 268 e- at tt, 243 e- at ss_cold, 291 e- at ss_hot and 296 e- at ff_hot. The hot corners use the worst-case cap, which makes Cf larger and the gain per electron smaller. ENC misses the 250 e- row except at ss_cold.

We also tried an NMOS reset on a copy of the netlist, with an NMOS gate reference fed by an ideal 80 nA source. It was not put in the cell. ENC came to 245 e- at tt and 266 e- at ss_hot, so the hot corners still miss. Going further means cutting the closed-loop bandwidth, which the rise time does not allow.
