# Preamp trim range below 30 mV when cold

## Failure

The preamp row of "newsar architecture", section Blocks and budgets, asks for an offset trim range of +/-30 mV. The preamp bench reads the range at 0.6 V common mode as the smaller of the input offset at code 0 and minus the input offset at code 63. With trim units of 0.42 um by 7.4 um it gave 21.3 mV at ss, -40 C and 26.2 mV at tt, -40 C, while ff, 85 C gave 40.4 mV (`signoff sim signoff/newsar.toml preamp --corner tt,ss,ff --samples 0 -j 2 --out build/runs/pre_base`, 2026-12-24).

## Cause

One code moves one unit current from outn to outp, and its input-referred size is that current over the transconductance of the pair. At ss and -40 C a unit carried 44 nA against a tail current of 15.7 uA, which is too little for 30 mV. The narrow units also lose current against the 8 um wide nbias reference device at the slow and cold corner and gain it at the fast and hot one, so the range at ff, 85 C was 1.9 times that at ss, -40 C. Scaling the 0.42 um unit alone would have given a step of about 1.9 mV at ff, 85 C, about one LSB at the comparator input, which the offset frames must then absorb.

## Fix

The units are now 1 um by 14 um. The wider unit follows the reference device more closely, so the range at ff, 85 C is 1.4 times that at ss, -40 C, and 14 um sets the cold slow range just above 30 mV. Every leg is still built from repeated units, and the always-on balance unit has the same size. The units add about 3.4 pF of gate to nbias (cgg of the 64 units at 0.6 V, tt, from an operating point of the device alone), and the bias still starts within its row (below).

We chose the unit from scratch ngspice decks built from the corner headers that signoff writes, with the preamp bench cut down to codes 0, 31, 32 and 63, on 2026-12-24. They ran without the compatibility mode that signoff's runs select, so their ranges differ from the bench's by up to about 1 %.

| Unit (W by L, um) | Range at ss, -40 C (mV) | Range at ff, 85 C (mV) | Ratio | Step 31 to 32 at ff, 85 C (mV) |
|---|---|---|---|---|
| 0.42 by 7.4 (as built) | 21.2 | 40.3 | 1.90 | 1.28 |
| 0.42 by 5 | 30.4 | 59.7 | 1.97 | 1.85 |
| 0.55 by 7.4 | 29.5 | 49.2 | 1.67 | 1.55 |
| 0.63 by 7.4 | 34.7 | 55.5 | 1.60 | 1.74 |
| 0.84 by 10 | 37.0 | 52.9 | 1.43 | 1.66 |
| 1 by 12 | 37.8 | 51.5 | 1.36 | 1.61 |
| 1 by 14 (kept) | 32.3 | 44.0 | 1.36 | 1.39 |
| 1.26 by 18 | 34.5 | 46.0 | 1.33 | 1.45 |
| 1.5 by 20 | 39.4 | 50.8 | 1.29 | 1.60 |

The larger trim current comes out of the diode loads and bleed halves, so the output common mode at ss, -40 C and 0.9 V falls from 0.665 to 0.660 V. The gain and the load margin rise a little, as the bleed halves carry less current.

## Results

Preamp bench with the kept unit (`signoff sim signoff/newsar.toml preamp --corner ss -j 2 --out build/runs/pre_trim_ss` and `signoff sim signoff/newsar.toml preamp --corner tt,ff --samples 0 -j 2 --out build/runs/pre_trim_ttff`, 2026-12-24). Figures in brackets are from the run before the change (build/runs/pre_base above).

| Corner | Temperature | Trim range (mV) | Largest step (mV) | Smallest gain | Load margin |
|---|---|---|---|---|---|
| tt | -40 C | 34.2 (26.2) | 1.15 (0.87) | 7.26 (7.12) | 0.156 (0.149) |
| tt | 85 C | 39.9 (32.9) | 1.32 (1.08) | 5.77 (5.69) | 0.162 (0.158) |
| ss | -40 C | 31.9 (21.3) | 1.07 (0.70) | 8.07 (7.84) | 0.147 (0.138) |
| ss | 85 C | 35.8 (26.7) | 1.18 (0.87) | 6.76 (6.64) | 0.154 (0.148) |
| ff | -40 C | 37.2 (32.3) | 1.25 (1.07) | 6.39 (6.33) | 0.165 (0.161) |
| ff | 85 C | 44.8 (40.4) | 1.48 (1.33) | 4.52 (4.48) | 0.170 (0.168) |

- The own row preamp_trim_range (at least 30 mV at tt, ss and ff, both temperature ends) is met, with 31.9 mV at ss, -40 C.
- Over the four ss, -40 C mismatch samples the load margin is 0.053 to 0.093 (0.048 to 0.085 before), and the offset at code 32 lies between -22.4 and 12.1 mV, inside the range.
- The trim transfer is monotonic. Copies of the bench decks at ss, -40 C and ff, 85 C that also print the smallest step, run in the same compatibility mode, reproduce the bench's range and give every step between 0.93 and 1.07 mV and between 1.41 and 1.48 mV.
- comparator_resolve at ss is 3.09 ns at -40 C and 1.86 ns at 85 C, with no decision wrong or late, against 2.83 and 1.77 ns before (`signoff sim signoff/newsar.toml comparator --corner ss --samples 0 -j 2 --out build/runs/comp_w1l14_ss`). At tt and ff the slowest decision takes 1.12 ns (`--corner tt,ff`, `--out build/runs/comp_w1l14_ttff`).
- comparator_noise is 0.250, 0.205 and 0.341 mV at tt, ss and ff in conversion, and 0.175, 0.135 and 0.241 mV in the quiet setting (`signoff sim signoff/newsar.toml comparator_noise --corner tt,ss,ff --samples 0 -j 2 --out build/runs/noise_w1l14`).
- bias_startup gives a current ratio of 1.00 at tt, ss and ff (`signoff sim signoff/newsar.toml startup --corner tt,ss,ff --samples 0 -j 2 --out build/runs/start_w1l14`).
- At the five corner crossings the trim range is 35.8, 45.6, 37.2, 31.7 and 43.5 mV (ss_hot_low, ff_hot_low, ff_cold_high, ss_passives_low, ff_passives_high), against 21.1 mV before at ss_passives_low (`signoff sim benches/crossings.toml preamp --corner ss_hot_low,ff_hot_low,ff_cold_high,ss_passives_low,ff_passives_high --samples 0 -j 2 --out build/runs/cross_pre`). The comparator's slowest crossing is ss_passives_low at 2.42 ns, with no decision wrong or late (the same with comparator, `--out build/runs/cross_comp`).

## Converter

A larger step leaves a larger offset after the trim search, which the offset frames measure on the sub-DAC. We ran the converter at ss and ff after `make cosim array-gds`, with the old units (main before this change) and with the new ones, on 2026-12-24 (`signoff sim signoff/newsar.toml converter --corner ss --samples 0 -j 2 --out build/runs/conv_ss`, the same for ff into build/runs/conv_ff, and into conv_ss_base and conv_ff_base for the old units).

| Figure | ss, old | ss, new | ff, old | ff, new |
|---|---|---|---|---|
| cal_fault | 0 | 0 | 0 | 0 |
| DC error (LSB) | 0.524 | 0.524 | 1.015 | 0.830 |
| model_diff_lsb | 1 | 1 | 1 | 1 |
| model_diff_fine_lsb | 0.591 | 0.567 | 0.296 | 0.305 |
| power (mW) | 0.0859 | 0.0858 | 0.180 | 0.180 |
| cal_trim | 32 | 32 | 31 | 31 |
| cal_offset (LSB) | -0.252 | -0.252 | 0.676 | 1.039 |

At tt the new units give a DC error of 0.266 LSB, model_diff_lsb 1, model_diff_fine_lsb 0.097, 0.123 mW, cal_trim 31 and cal_offset 0.772 LSB, with cal_fault 0 (`--corner tt`, `--out build/runs/conv_tt`).

model_fine_agreement (at most 0.5 LSB) is missed at ss with the old units as well as with the new ones, so the miss does not come from this change. In the 130 MHz runs at ff the new units give model_diff_lsb 2 and model_diff_fine_lsb 0.858, against 1 and 0.520 with the old units. Sign-off makes the 130 MHz run at tt only, for the stretch row, which judges the DC error (0.570 against 1.015 LSB at ff here).

## Model

The model takes the trim step and the offset from its own operating-point deck, so we ran it with its four mismatch samples at each corner, with the old and the new units (`signoff sim signoff/newsar.toml model --corner CORNER -j 2 --out build/runs/model_CORNER`, and model_CORNER_base for the old units, 2026-12-24).

| Corner | Calibrated DNL, old (LSB) | Calibrated DNL, new (LSB) | SNDR, old (dB) | SNDR, new (dB) |
|---|---|---|---|---|
| tt | 0.462 to 0.664 | 0.469 to 0.704 | 57.96 to 58.31 | 57.72 to 58.63 |
| ss | 0.450 to 0.700 | 0.434 to 0.485 | 58.86 to 59.24 | 58.92 to 59.30 |
| ff | 0.486 to 0.744 | 0.489 to 0.698 | 56.88 to 57.89 | 56.65 to 58.15 |

No code is missing in either. The worst calibrated DNL moves from 0.744 LSB (ff) to 0.704 LSB (tt), inside the scatter that the note "Thin margin of the model DNL" describes, and model_dnl stays a listed miss.
