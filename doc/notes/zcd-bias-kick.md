# zcd: bias step that slowed the arming comparator

The discriminator and the arming comparator share `nb_disc`. When the discriminator fires on the underdrive, `cmp` rises by about 1 V and the converter sink's gate charge (its drain on `cmp`, its gate on the bias line) steps the line up. The arming comparator decides in the same nanoseconds, and the step slowed it.

## How it showed

With the converter sink doubled to 32 uA (commit 2d185e1), the walk bench at ss_hot (`signoff sim signoff/auccfd.toml walk -j 3 --corner ss_hot`) gave an arming lead of -0.58 ns at sample 2 (trim code 19), against 0.5 ns in the `arm_lead` row. Samples 1 and 3 gave 1.14 and 0.78 ns.

Sample 2's deck, rerun at code 19 and 2 fC with `nb_disc` saved:

| discriminator bias | step on nb_disc | arm rises |
|---|---|---|
| nb_disc, sink 32 uA | 342 to 360 mV | 6.0 ns |
| nb_disc, sink back at 16 uA (extracted netlist edited) | 342 to 353 mV | not by 7 ns |
| an ideal 342 mV source, nothing shared | none | 4.6 ns |

The first cut had the same path at half the sink width. Its worst lead of 1.18 ns at ss_hot already carried it.

## Fix

Every discriminator mirror now takes `nb_disc` through 100k of rppd with 620 fF of MIM to vss (`nb_zcd`, a time constant near 0.1 us). No DC current flows in the resistor, so the mirror ratios hold.

Two versions were dropped on the way:

- A triode NMOS (0.15/10 um, gate on vdd) with 155 fF (commit 47732f1). The arming lead at ss_hot came back to 1.29 to 1.56 ns, but at tt sample 1 a trim trial's operating point failed after gmin and source stepping ("trouble with node ib_pa"), so the walk had no figure there. With the supply stepped, the device is off and the node floats.
- The filter on the converter sink alone, with 155 fF and then 620 fF. The step then stayed on the sink's own gate, and `core_zcd` lost its hit at ss_cold and ss_hot (`signoff sim signoff/auccfd_core.toml core_zcd`).

With the resistor, `core_zcd` gives 1105 to 1317 ps over the corners. The walk and jitter figures are in `doc/notes/chain-speed.md`.
