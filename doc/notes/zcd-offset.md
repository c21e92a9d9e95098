# zcd: offset over mismatch

In the first cut the discriminator's own offset was not removed by any loop, and it set the walk in the mismatch samples. In `zcd_block` at tt over five samples the return point spread from -7.6 to 12.5 mV (8.0 mV rms) and the firing threshold from 23 to 46 mV (9.4 mV rms). The smallest underdrive that still fired on the bench's 2 fC lobe ranged from 47 to 78 mV, against about 96 mV of 2 fC underdrive at the discriminator input at tt. In the CI walk run the 2 fC hit at ss_hot sample 3 came 0.44 ns after its crossing and the larger charges 1.4 ns after (1099 ps of walk), and at ss_cold sample 3 a 2 fC charge armed but gave no hit.

Attempts, each in `zcd_block` at tt over the five samples:

- Larger signal and threshold pairs (4 x 0.4 um, two fingers) with doubled tails and halved loads: 6.5 to 7.3 mV rms at the return point, but the block took 68 uA and the delay hardly moved, because most of it is in the converter and the gates after it.
- A threshold pair four times the signal pair's area, which loads no signal: no gain (8.7 mV rms). The threshold pair is not the main term.
- A second-stage pair of four times the area: 6.9 mV rms, but the smallest firing underdrive rose from 68 to 77 mV at tt and to 88 mV at ss_hot, because the larger gates slow the first stage. A threshold pair of another length also moved the threshold itself, since the two pairs must be copies for the threshold to be a plain voltage.
- First-stage loads raised from 25k to 37.5k (0.3 V drop, gain of about 4.5): 6.6 mV rms at the return point and 8.1 mV at the threshold, with the delay and the smallest firing underdrive unchanged at every corner (70 mV at tt, 83 mV at ss_hot). The later stages' offsets are divided by the larger gain. This is the one kept.

The walk bench at ss_hot over the five samples then gave 39 to 370 ps with every charge hitting (1099 ps and a lost 2 fC hit before), still with the first cut's arming block. The offset's main terms are now the signal pair itself and the stages after it. The `zcd_offset` row prints the rms return point over the samples at every corner; over 24 samples it showed twice the spread of five, which `doc/notes/zcd-mismatch-firing.md` takes up.
