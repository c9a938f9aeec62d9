# Top-plate charge and the model's agreement with the transistors

## Failure

The converter bench compares the model's codes, with noise off, against the transistor codes of the DC set. In the CI run of commit 115f9a6 the codes agreed within 1 LSB at every corner, but the model's code before rounding sat 1.04 LSB from the middle of the transistor code at +0.95 V at tt and 0.38 LSB the other way at -0.95 V. The difference grew with the input's magnitude.

## Cause

We replayed the tt conversions of the transistor run against the model, step by step, by reading the top-plate difference in the middle of each decision cycle. The sampled difference agreed within 0.37 mV. After the first capacitor (C1) was lowered, the transistor's top plates stood about 1 mV further from balance than the model's, at every input, and the later steps added little.

Short transients of the front end alone, with the plates sampled at 0.9 V plus and minus half an input and C1 lowered on the higher side, gave this step (tt, scratch decks built from the weight transient of that run):

| Input (V) | Plate lowered, from and to (V) | C1 step (mV) |
|---|---|---|
| 0 | 0.900 to 0.449 | 451.16 |
| 0.10 | 0.950 to 0.499 | 450.78 |
| 0.20 | 1.000 to 0.549 | 450.50 |
| 0.33 | 1.065 to 0.614 | 450.28 |
| 0.95 | 1.375 to 0.925 | 450.35 |

The same decks without the preamplifier gave 452.96 and 451.84 mV at 0 and 0.95 V, so the preamplifier is not the main cause. The top-plate capacitance depends on the plate's own voltage: a sweep of one plate by a known current gave 2299.6 fF at 0.4 V, 2308.5 fF at 0.7 V and 2313 to 2314 fF from 0.9 to 1.4 V at tt, mostly from the junctions of the switches on the top plate. The model read every step at 0.9 V, where the lowered plate falls through the region of least capacitance, so it took the C1 step of a conversion about 0.2 % too large. The calibration frames lower C1 from 0.9 V, so the stored C1 did not carry the same error, and the conversion codes moved by about half an LSB with the sign of the input.

## Fix

- The model's block simulations sweep each top plate from about 0.3 to 1.5 V with a 10 uA current, the other plate floating at 0.9 V, and store each plate's charge against its own voltage (benches/model_charge.sp). This replaces the weight transient at 0.41 V and the common-mode interpolation of the steps.
- The model keeps each plate's own voltage and lowers a capacitor by the charge of its step at 0.9 V, taken from that plate's curve at the voltage where the step happens. The effect is named top_plate_charge and can be switched off.
- The agreement runs the model with every effect but the noise, so the held error of the sampling switches and the comparator offset take part.
- The fine code was compared with the middle of the transistor code, which carries up to half an LSB of the transistor's own rounding. Both fine codes are now built the same way: the code bias at its reset value, the weights of the first ten decisions, and the residual before the eleventh decision in code LSB. The transistor's decisions are read from which top plate fell, and its weights from the registers that the co-simulation prints. The comparator offset drops out of both, as the calibration removes it.

## Results

| Run | Corner | model_diff_lsb | model_diff_fine_lsb |
|---|---|---|---|
| CI run of commit 115f9a6, before the fix | tt | 1 | 1.04 |
| converter bench, working tree of commit 9929a82 | tt | 0 | 0.248 |
| converter bench, commit fecdce9 (bridge for 1.07 Cu) | ff | 1 | 0.296 |
| converter bench, commit 26daa17 merged with main (new sample switch) | tt | 0 | 0.25 |
| the same | ss | 1 | 0.42 |
| the same | ff | 1 | 0.14 |
| converter bench, commit cda3c4d (new sample switch and trim units) | ss | 1 | 0.575 |
| CI run of commit 24488ab | tt, ss, ff | 1, 1, 1 | 0.098, 0.575, 0.147 |

Each run is `signoff sim signoff/newsar.toml converter --corner CORNER --samples 0 -j 2` on 2026-12-24. The fine difference now has no trend with the input.

The rounded codes still differ by 1 LSB at ss and ff. There the fine codes agree within 0.1 LSB on the input that differs (+0.33 V at ff: 688.60 on transistors, 688.67 in the model), and the code bias does not. The transistors decode 0.60 to 0.68 LSB of comparator offset in the offset frames at ff, where the model's preamplifier, biased at one point with the latch in reset, has 4 uV (offset deck of the fecdce9 run at ff). That offset comes from the comparator's dynamic behaviour in the frames, which the model does not hold. It is common to every code, so it moves the rounded codes but not the fine difference.

## Status

model_fine_agreement is met at tt and ff in the runs above and missed at ss on commit cda3c4d, where it is listed in signoff/pending. At ss the fine codes at +/-0.95 V differ by -0.54 and +0.58 LSB, and the whole difference comes from the stored weights: the transistors' measurement frames store C2 0.25 LSB, C1 0.08 to 0.19 LSB and C3 0.09 LSB below the model's, in every ss run of this revision, and about 0.09 LSB lower again at 130 MHz. At tt and ff they agree within 0.17 LSB. The plates themselves settle to 0.2 mV within a third of a cycle at ss (read from the waveforms of that run). A diagnostic run with the preamp's quiet input held low in a scratch copy of the core (`signoff sim signoff/newsar.toml converter --corner ss --samples 0`, 2026-12-25) stored the same C1 to C3 and gave a fine difference of 0.506 LSB, so the quiet preamp is not the cause either. Only the step at 130 MHz depended on it.

The samples of the C2 and C1 frames at ss still held up to 0.4 mV of the previous frame's restore step when the calibration gates closed, with the sign of the frame's side, so the mean of the P and N frames keeps it. We gave those four frames two cycles of precharge in a copy of the controller (RTL, logic bench, 158 cycles to the first code, every logic case passing) and ran the converter at tt, ss and ff (`signoff sim signoff/newsar.toml converter --corner CORNER --samples 0`, 2026-12-25). The left-over difference fell to 0.07 mV, but the stored C2 rose by 0.08 LSB and C1 fell by 0.09 LSB, and the fine difference at ss came out at 0.591 LSB (0.098 at tt, 0.235 at ff). The change was not kept. The cause was the difference left at the start of every calibration frame by the restore of the previous frame's plates, which the model now carries (note on the precharge residue). model_agreement stays at or within its limit of 1 LSB. A model of the comparator's offset in the offset frames would give the rounded codes margin as well.
