# Thin margin of the model DNL

## Failure

In the CI run of 2026-12-24 on a clean clone of commit a779bf4 the model's DNL after calibration was 0.720 LSB at ff sample 2 against 0.7, and 0.44 to 0.65 LSB in the other eleven samples. That commit had a standard-vt refill device in the sample switch, which changes the order of ngspice's mismatch draws, so every model sample saw other capacitors and another comparator than in the runs before. The run of commit 256a6f7 gave at most 0.605 LSB.

The refill device went back to the lvt pfet, and the CI run of commit df33371 (2026-12-24, clean clone) gave 0.821 LSB at ss sample 2 and 0.40 to 0.60 LSB in the other eleven. Against commit 256a6f7 only the bias sense device had changed. The capacitor steps of that sample moved by at most 0.04 %, yet the stored sub unit came out at 0.680 LSB instead of 0.668 LSB, against about 0.661 LSB in the array. A decision near the noise floor of a sub-DAC frame went the other way, and the divider's count moved by about 2 in 125.

## Cause

Two parts add up at one code.

- The grid of the code sums. The last decision of a conversion is worth half a sub unit, about 0.33 LSB, and the calibrated main weights do not fall on that grid, so even exactly stored weights leave code widths up to about 0.46 LSB from one LSB. The model prints this as dnl_ideal_lsb, and over the twelve samples of the run it was 0.33 to 0.47 LSB, jumping between the two ends for sub units that differ by 0.1 %.
- The error of the stored weights, mostly from comparator noise in the measurement frames (0.15 mV at ss and 0.23 to 0.26 mV at ff in the quiet setting). The sub-DAC frames count eighth sub units, about 0.08 LSB or 0.16 mV, so their last decisions sit at the noise floor, and one count of the divider's 125 moves the stored sub unit by 0.8 % and the sub-DAC's full scale by 0.04 LSB. Each weight is measured against the stored weights below it, so the errors grow towards C1. At ff sample 2 the worst code was 274, a C2 transition. With comparator noise switched off the same sample gave 0.477 LSB (`python3 -m newsar.model --without comparator_noise` in a copy of the sample's folder).

A scratch study took the block results of ff samples 1 and 2 of that run and calibrated each with six seeds of the noise generator, the comparator noise of the measurement frames scaled:

| Noise in the measurement frames | Worst DNL of 12 calibrations | Calibrations above 0.7 LSB |
|---|---|---|
| as estimated | 0.742 LSB | 1 |
| 0.7 times | 0.742 LSB | 1 |
| 0.5 times | 0.529 LSB | 0 |

So the row is met or missed by the draw of the calibration noise, and CI, with its fixed seeds, sees one draw per sample.

## Attempts

Both were run on 2026-12-24 in scratch copies, with the comparator and noise benches (`signoff sim signoff/newsar.toml comparator --corner ss`, `comparator_noise --corner ss` and `--corner ff`).

| Quiet capacitors | Noise in measurement frames, ss and ff | Comparator at ss, -40 C | Kept |
|---|---|---|---|
| 8 x 8 um, as built | 0.147 and 0.25 mV | 2.83 ns | |
| 16 x 16 um | 0.107 and 0.174 mV | 4 wrong or late decisions | no |
| 11 x 11 um | 0.125 and 0.213 mV | 3.27 ns | no, 0.85 of the noise, where the study above still saw 0.742 LSB at 0.7 |

The third attempt was in the controller: the final decision of each measurement frame taken twice on the same residual, each at half its weight, so that a sub-DAC frame counts sixteenth sub units and the last step of a main frame is a sixteenth too. It costs one cycle a frame. It was tried in a scratch copy of the model's frame-level controller before any RTL change, on the block results of ss sample 2 (a rerun of `signoff sim -j 4 signoff/newsar.toml model --corner ss --samples 4` on commit e2c105b, 2026-12-24, which gave 0.821 LSB again) and ff sample 1, with twenty seeds of the noise generator each:

| Controller | Worst DNL of 20, ss sample 2 | Above 0.7 LSB | Worst DNL of 20, ff sample 1 | Above 0.7 LSB | Sub unit error, ss, mean and standard deviation of 200 seeds | Same, ff |
|---|---|---|---|---|---|---|
| as built | 0.837 LSB | 2 | 0.780 LSB | 3 | -0.65 %, 1.08 % | -0.72 %, 1.78 % |
| repeated decision in the sub-DAC frames | 0.767 LSB | 1 | 0.917 LSB | 7 | -0.83 %, 1.05 % | -0.75 %, 1.75 % |
| repeated decision in all eight measurement frames | 0.763 LSB | 1 | 0.908 LSB | 7 | -0.83 %, 1.05 % | -0.75 %, 1.75 % |

The repeated decision does not make the stored sub unit better, so it was not carried into the RTL. The same study split the error of the sub unit at ss sample 2 over 400 seeds: the grid of the two sub-DAC frames alone (no noise, no kT/C) leaves -1.00 % with a standard deviation of 0.12 %, the kT/C of the frames' sampling alone gives -0.55 % and 0.68 %, and kT/C with the comparator noise -0.70 % and 1.06 %. All three enter each frame once, before its first decision, so a finer last step cannot average them; only more frames can. Halving the error takes four times the frames, 44 cycles more for the sub-DAC frames alone, and the first code comes at 154 cycles against the 160 that the specification allows.


## Status

Unmet, with 0.821 LSB in the CI runs of commits df33371 and 7b91e62 and 0.605 LSB as the best CI figure (commit 256a6f7), and listed in signoff/pending under newsar:spec:model_dnl with its three attempts. Analysis: the grid of the conversion takes 0.33 to 0.47 LSB of the 0.7 LSB, and the stored sub unit, from two sub-DAC frames, scatters with a standard deviation of about 1.1 % at ss and 1.8 % at ff from the frame grid, kT/C and comparator noise. Less noise in the measurement frames needs more quiet capacitance than the comparator's 4 ns at ss, -40 C allows (attempts one and two), and averaging needs frames that the 160-cycle start-up does not have (attempt three). What would move the row is a change of the specification's budgets, a longer start-up or a twelfth comparison, neither of which this design may take.

The bridge has since moved from about 1.015 Cu to about 1.07 Cu at tt (see the note on the sub-DAC weight and the calibrated DNL). In the twelve-sample run of that change the row was missed at ss sample 1 (0.705 LSB) and ff sample 3 (1.297 LSB), and a study of twenty noise seeds a sample put 6 of 240 calibrations above 0.7 LSB, against 19 with the old weight on the same block results.
