# Noise at the discriminator input by device

The jitter is the rms noise of zp - zn over its slope at the crossing, so the noise at the discriminator's input is the figure to buy down. The jitter bench runs its .noise analysis with one summary point over the whole band (10 kHz to 10 GHz), which makes ngspice list each device's own total at the output. `auccfd_measure.zcd_noise_table` reads that list with the extracted netlist of the run, merges the fingers of each drawn device by their nets and size, and prints the table. The devices summed in power come to a little more than ngspice's own total, because the partly correlated gate and drain noise of each MOS is added as if independent, so the shares are of the summed power.

Both tables are at ss_hot, the worst corner for jitter at commit 9ade4f4, with the extracted core.

## Commit 9ade4f4, delay code 2

Made with this branch's `benches/jitter.sp` on the cells and layout of commit 9ade4f4 (`git archive 9ade4f4` into a scratch folder, `make layout`, `signoff sim signoff/auccfd.toml jitter --corner ss_hot --out build/runs/noise_old`, then `python3 -m auccfd_measure.zcd_noise_table build/runs/noise_old/spec/jitter/ss_hot 16`). Jitter 155.1 ps.

zp - zn: 9.49 mV rms; devices summed in power: 10.01 mV rms

| device | fingers | rms (mV) | share of power |
|---|---|---|---|
| postamp: sg13_lv_nmos tail1 dp casc_n vss w=4u l=0.2u | 2 | 2.55 | 6.5% |
| postamp: sg13_lv_nmos tail1 dn casc_p vss w=4u l=0.2u | 2 | 2.53 | 6.4% |
| xpix.xcsa.xfeedback.xreset | 1 | 2.42 | 5.9% |
| postamp: sg13_lv_nmos tail_trim filt_n casc_n vss w=6u l=0.13u | 2 | 2.33 | 5.4% |
| postamp: sg13_lv_nmos tail_trim filt_p casc_p vss w=6u l=0.13u | 2 | 2.31 | 5.4% |
| xpix.xcsa.xcore.xinput | 1 | 2.09 | 4.4% |
| postamp: sg13_lv_nmos tail2 mid_n zp vss w=5u l=0.25u | 2 | 2.03 | 4.1% |
| postamp: sg13_lv_nmos tail2 mid_p zn vss w=5u l=0.25u | 2 | 2.03 | 4.1% |
| cfd: rppd pa lad1 vss l=15.41u w=0.5u | 1 | 2.01 | 4.0% |
| postamp: sg13_lv_pmos vdd pbias casc_p vdd w=4.32u l=2u | 2 | 1.98 | 3.9% |
| postamp: sg13_lv_pmos vdd pbias casc_n vdd w=4.32u l=2u | 2 | 1.91 | 3.6% |
| cfd: sg13_lv_pmos dp vss biasp9 vdd w=0.15u l=1u | 1 | 1.64 | 2.7% |
| cfd: sg13_lv_pmos dn vss biasn9 vdd w=0.15u l=1u | 1 | 1.58 | 2.5% |
| cfd: sg13_lv_pmos biasp5 vss biasp4 vdd w=0.15u l=32u | 1 | 1.51 | 2.3% |
| cfd: sg13_lv_pmos biasp6 vss biasp5 vdd w=0.15u l=16u | 1 | 1.50 | 2.3% |
| cfd: rppd lad2 lad1 vss l=7.63u w=0.5u | 1 | 1.47 | 2.1% |

| block | rms (mV) | share of power |
|---|---|---|
| postamp | 6.88 | 47.3% |
| cfd | 6.25 | 39.0% |
| csa | 3.64 | 13.3% |
| bias | 0.65 | 0.4% |
| zcd | 0.21 | 0.0% |
| inject | 0.11 | 0.0% |
| arm | 0.10 | 0.0% |

The post-amplifier was the largest block, nearly half of it in the first stage's overhead: the trim pair (10.8% of the total) and the PMOS return sources (7.5%) cost about as much as the input pair itself (12.9%). Below 1 MHz the bias pseudo-resistors of the filter dominate (86% of the 4.97 mV there, from the same deck run from 10 kHz to 1 MHz), which the offset loop, crossing near 6 kHz, does not take out.

## Commit 49dbb10, delay code 1

`signoff sim signoff/auccfd.toml jitter margin zcd_block power -j 2 --out build/runs/v8_a`, then `python3 -m auccfd_measure.zcd_noise_table build/runs/v8_a/spec/jitter/ss_hot 16`. Jitter 143.6 ps.

zp - zn: 9.13 mV rms; devices summed in power: 9.30 mV rms

| device | fingers | rms (mV) | share of power |
|---|---|---|---|
| xpix.xcsa.xfeedback.xreset | 1 | 2.39 | 6.6% |
| postamp: sg13_lv_nmos tail1 dp casc_n vss w=6u l=0.2u | 2 | 2.35 | 6.4% |
| postamp: sg13_lv_nmos tail1 dn casc_p vss w=6u l=0.2u | 2 | 2.31 | 6.2% |
| xpix.xcsa.xcore.xinput | 1 | 2.20 | 5.6% |
| cfd: rppd pa lad1 vss l=15.41u w=0.5u | 1 | 2.10 | 5.1% |
| postamp: sg13_lv_nmos tail_trim filt_n casc_n vss w=6.6u l=0.13u | 2 | 2.03 | 4.7% |
| postamp: sg13_lv_nmos tail_trim filt_p casc_p vss w=6.6u l=0.13u | 2 | 2.02 | 4.7% |
| cfd: sg13_lv_pmos dp vss biasp9 vdd w=0.15u l=1u | 1 | 1.66 | 3.2% |
| postamp: sg13_lv_pmos vdd pbias casc_p vdd w=4.76u l=2u | 2 | 1.58 | 2.9% |
| cfd: sg13_lv_pmos dn vss biasn9 vdd w=0.15u l=1u | 1 | 1.56 | 2.8% |
| cfd: rppd lad2 lad1 vss l=7.63u w=0.5u | 1 | 1.54 | 2.8% |
| cfd: sg13_lv_pmos biasp5 vss biasp4 vdd w=0.15u l=32u | 1 | 1.50 | 2.6% |
| postamp: sg13_lv_pmos vdd pbias casc_n vdd w=4.76u l=2u | 2 | 1.50 | 2.6% |
| cfd: sg13_lv_pmos biasp6 vss biasp5 vdd w=0.15u l=16u | 1 | 1.49 | 2.6% |
| cfd: rppd lad2 lad3 vss l=5.68u w=0.5u | 1 | 1.49 | 2.6% |
| cfd: sg13_lv_pmos biasn5 vss biasn4 vdd w=0.15u l=32u | 1 | 1.43 | 2.4% |

| block | rms (mV) | share of power |
|---|---|---|
| cfd | 6.31 | 46.0% |
| postamp | 5.69 | 37.4% |
| csa | 3.72 | 16.0% |
| bias | 0.65 | 0.5% |
| zcd | 0.15 | 0.0% |
| inject | 0.11 | 0.0% |
| arm | 0.11 | 0.0% |

The input pair now runs 22.5 uA a side, so the trim pair and the return sources, referred to the input, shrink with the square of its transconductance. The post-amplifier fell from 6.88 to 5.69 mV and is no longer the largest block. What is left is mostly the filter's ladder resistors and bias pseudo-resistors and the preamplifier's reset and input device, which belong to those blocks.
