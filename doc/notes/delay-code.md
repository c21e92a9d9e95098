# Datasheet delay code

The datasheet delay code is now 1 (`dly1` low, `dly0` high), and every pixel bench and the model's decks use it. The filter's own rows stay at code 2: `cfd_crossing` in the core configuration and the `cfd_block` bench, whose defaults are code 2.

A shorter delay moves the zero crossing back from the flat top of the pulse, so the slope at the crossing grows, but the underdrive shrinks with it. The two rows that pull apart are the jitter and the discriminator's noise margin (`zcd_noise_margin`, at least 4 sigma).

## Figures

Code 2 against code 0 on the circuit of commit 9ade4f4, extracted core, jitter bench at 2.4 fC. The code was changed in copies of the generated decks of `signoff sim signoff/auccfd.toml jitter --corner C`.

| corner | jitter, code 2 | jitter, code 0 | zp - zn underdrive, code 2 | code 0 |
|---|---|---|---|---|
| ss_hot | 155.1 ps | 132.9 ps | 116.9 mV | 95.7 mV |
| ff_hot | 155.4 ps | 133.9 ps | 119.3 mV | 97.9 mV |

Code 0 takes 18% of the underdrive. On the margin bench at ss_hot (97.1 mV of 2 fC underdrive, 41.2 mV of threshold, 12.86 mV of noise with 700 nA) that would leave about 3.0 sigma, so code 0 was not run further.

After the post-amplifier and discriminator changes of this branch (commit 2d185e1 with the trim pair at 14.4 uA a side), the same comparison between code 2 and code 1:

| figure | corner | code 2 | code 1 |
|---|---|---|---|
| jitter | ss_hot | 151.7 ps | 137.6 ps |
| noise margin | ss_cold | 4.82 sigma | 4.13 sigma |
| noise margin | ss_hot | 4.86 sigma | 4.19 sigma |

Code 1 is the only code that meets both rows at every corner. The figures at the released state are in `doc/notes/chain-speed.md`.
