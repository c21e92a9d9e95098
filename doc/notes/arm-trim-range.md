# arm: trim range against offset and corner drift

In the first cut the 1 fC trim code of the 20 CI walk runs (five fixed-seed samples at each of tt, ss_cold, ss_hot and ff_hot) spread from 0 to 27. Two samples sat at code 0 with 1 fC still below threshold, so arming came after the zero crossing or never. Without mismatch the walk bench trimmed to code 10 at tt, 19 at ss_cold and 5 at ff_hot, so the corners alone used 14 of the 32 codes.

## Causes

Three effects added up, and we separated them with block runs.

- **Comparator offset.** A run of the arm block with a 1 mV source in series with the gate of each device in turn, read as a static threshold at code 16, gave the input-referred share of each device. With the kit's mismatch parameters the input pair gave 0.37 fC rms, the converter pair 0.34 fC, and the five small converter mirrors 0.15 to 0.41 fC each, about 0.8 fC rms in all. The first stage's gain of 4.2 did not keep the converter's short devices out of the total.
- **DAC unit current.** The static thresholds of the first cut gave an LSB of 0.056 fC at ss_cold and 0.104 fC at ff_hot against 0.078 fC at tt. The reference resistor moves 10% either way, but the unit current moved more. The bench's 10 Mohm at the ib_dac pin takes 15% of the 0.1 uA at ff_hot and 29% at ss_cold (pin at 0.149 and 0.288 V). A DC run of a 1u/4u mirror at 0.1 uA at tt showed the output carrying 1.30 times the diode current at 0.8 V, and 1.19 times at L = 8 um, so the units under the follower carried 8 to 34% more than the diode, by an amount that followed vdd and the threshold voltage.
- **Preamplifier gain.** In the walk runs a 2 fC charge drops pa by 12.2 mV/fC at ss_cold, 11.0 at tt, 10.1 at ss_hot and 9.7 at ff_hot. The cold corner has the highest gain and the smallest LSB, so both push its code up.

A threshold that is a number of units always carries these factors, so the code for 1 fC moves by a fixed fraction of the units it takes to reach 1 fC. The first cut's LSB of 0.08 fC put 1 fC about 12 units above zero, and its pedestal sat on the positive side, so 1 fC could not be placed near mid-scale at every corner.

## Fix

- The signal input now rests nine units below the follower, on its own 18k rppd matched to the reference resistor. Code 0 then sits about 1.2 fC below zero, and the reference resistor went from 9k to 18k, for about 0.14 fC a code at the block's 12.5 mV/fC and 0.16 fC at the pixel's gain at tt. A larger LSB shrinks the corner drift counted in codes, and the quantisation (0.05 fC rms at tt) stays well inside the 0.15 fC budget.
- Every unit sits under a cascode whose gate comes from a diode stack (one unit and one cascode finger) fed from nb_disc, so the unit drains sit within 0.1 V of the reference diode (0.33 against 0.22 V at tt). In a block run the drop across the reference resistor at code 16 spanned 18.9 mV (ss_cold) to 29.3 mV (ff_hot) with the cascodes, against 19.9 to 35.9 mV without them.
- The comparator got a 6u/0.5u input pair, a 2u/0.13u converter pair and a 0.5u/0.26u sink mirror, with 22 uA into 30k in the first stage and 13 uA in the converter tail. The same sensitivity run gives 0.49 fC rms, of which the input pair is 0.32 fC. The block takes 56 uA at tt.
- The input pair's gate current through the coupling's pseudo-resistor shifted the input by 1.1 to 2.5 mV over the corners at about 100 Mohm, and by 0.3 to 0.4 mV at 25 Mohm. We kept about 50 Mohm, so that the coupling time constant stays between 4.9 and 9.8 us.

## Results

The walk bench, trim search included, gave the codes below with the final cell. The arming lead is the zero crossing minus the rise of arm at 2 fC.

| corner | code, no mismatch | codes, samples 1 to 5 | lead, no mismatch | lowest lead, samples | block current |
|---|---|---|---|---|---|
| tt | 15 | 15, 14, 14, 23, 14 | 1.18 ns | 1.13 ns | 56 uA |
| ss_cold | 18 | 19, 15, 17, 28, 18 | 0.59 ns | 0.67 ns | 51 uA |
| ss_hot | 15 | 16, 14, 15, 24, 15 | 1.16 ns | 0.73 ns | 50 uA |
| ff_hot | 13 | 13, 12, 12, 20, 12 | 1.49 ns | 1.48 ns | 60 uA |

The block currents are arm_block's. The power bench gives 540 uW at tt for the whole pixel. At ss_cold, sample 3 armed 0.67 ns ahead of the crossing but gave no hit, so the walk post printed no figure for it; its lead was read from the same waveforms.

Sample 4 sits 8 to 10 codes above the other samples at every corner, and at ss_cold it reaches code 28, the last one allowed. Its threshold sits 1.2 to 1.7 fC below the others, which is more than the estimate above suggests. arm_block with five samples at tt reads offset_fc from -0.69 to +0.89 fC on the new cell and from -0.78 to +0.27 fC on the first cut, so five samples do not show the reduction that the sensitivity run predicts, and the offset remains the weak point of the range.

The code moves with the preamplifier's gain. A gain 20% higher raises every code by about 0.2 times the units between zero and 1 fC, which is 1.1 codes at ff_hot, 1.4 at tt and 1.9 at ss_cold.

## Attempts that did not hold

- Two resistively loaded gain stages ahead of the converter (a 12u/0.7u pair into 50k, then a 4u/0.5u pair into 75k) brought the static threshold spread of five samples at tt to 0.24 fC, but arm_block's delay at 2 fC rose from 1.16 to 1.93 ns, because each load node with its rppd parasitics has a time constant near 1 ns.
- Larger converter mirrors (1u/0.5u sinks, 1u/0.26u loads) roughly halve their offset but added 230 to 320 ps of delay at 1 fC of overdrive at tt.
- A five-transistor converter with a PMOS common-source stage, using the full tail for its output, gave 1.76 ns against 1.34 ns for the mirror converter in the same delay run at tt.
