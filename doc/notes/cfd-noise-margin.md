# cfd: the 2 fC noise margin at 700 nA

The project row `zcd_noise_margin` asks for the 2 fC underdrive at the discriminator input to clear the zero-crossing threshold by four times the rms noise there with 700 nA of leakage. The leakage's shot noise is integrated by the reset's 100 ns time constant and passes the filter at (1 - f) of its slow response, so it is the largest single term (7 to 9 mV of about 14 mV).

Attempts, each with the `margin` bench (schematic):

| attempt | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| first cut, f = 0.5, 40 mV threshold | 2.98 | 2.70 | 2.70 to 3.11 over the corners in CI (commit 4ac0a6a) | |
| f = 0.6, delay code 2 as before (crossing 4.99 ns at tt) | 5.66 | | | |
| f = 0.6 with the ladder's last two capacitors 22 fF smaller, kept | 4.02 | 3.67 | 4.12 | 4.07 |

- A fraction of 0.6 raises the 2 fC underdrive by about a third and passes the slow part of the pulse at 0.4 instead of 0.5, which cuts the shot noise from 9.1 to 7.3 mV at tt.
- With the old ladder the crossing moved 0.6 ns later, the slope at the crossing fell, and jitter rose from 120 to 137 ps at tt (`jitter`), which the hot corners can't afford. Taking 22 fF off each of the last two ladder nodes brings the crossing back to 4.37 ns at code 2 (`cfd_block`, tt), and the jitter to 118 ps at tt and 144 ps at ss_hot.

ss_cold stays short of 4 sigma (3.67), where the threshold is lowest in absolute terms but the underdrive is 86 mV against 95 mV at tt. A larger fraction trades directly against jitter at the hot corners, so the row stands in the pending list with this figure.
