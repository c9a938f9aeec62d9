# Effects in the behavioural model

The model's front end is built from eight effects. Each is one function in newsar/model.py that takes the block results of one corner and mismatch sample and returns the front-end fields that it sets. With every effect on, those fields are the block results unchanged, so the figures are exactly those of the model before the effects were separated. With an effect off, its fields take their ideal values and the others stay as extracted.

| Effect | Function | Taken from | Value when off |
|---|---|---|---|
| capacitor_errors | `capacitor_errors` | step of each of the 14 capacitors per side, from the weight transients with mismatch | the controller's ratios (46, 25, 13, 7, 4, 2, 1 units and the sub-DAC at 4, 2, 1, 1, 0.5, 0.5, 0.25 sub units) on the mean main unit and the extracted sub-DAC weight, both sides alike |
| bridge_parasitic | `bridge_parasitic` | sub-DAC weight through the bridge, against the mean main unit of both arrays | every sub-DAC step scaled so that the sub-DAC weighs 1.0697 Cu |
| top_plate_charge | `top_plate_charge` | charge of each top plate against its own voltage, from the charge sweep (see the note on top-plate charge) | plates of constant capacitance, every step as read at 0.9 V |
| ktc | `ktc` | top-plate capacitance and temperature | no sampled noise |
| sampling_distortion | `sampling_distortion` | tracking time constants and the held-error fit of the tracking transient | ideal tracking and no held error |
| comparator_noise | `comparator_noise` | .noise of the preamplifier, conversion and quiet settings (an estimate) | no comparator noise |
| comparator_offset | `comparator_offset` | preamplifier offset at trim 32 | no offset, the trim step kept |
| precharge_residue | `precharge_residue` | top-plate difference at the start of each calibration frame, from the precharge deck run on the model's own frames (see the note on the precharge residue) | every frame starts from zero, and the deck is not run |

Whatever the mismatch runs give beyond the ideal ratios counts as a capacitor error. That includes the side-to-side difference, the common-mode dependence of the steps, and the half-unit plates of the sub-DAC, which are drawn at 2.234 um and come to 0.519 Cu with the PDK's edge growth while the controller takes them as 0.5.

## Sub-DAC weight without parasitics

The bridge is one unit plate (3.16 um) and one plate of 2.015 um. With the PDK's growth of 0.15 um on each drawn side it is 1 + (2.165 / 3.31)^2 = 1.4278 Cu. In series with the 9.25 Cu of the sub-DAC capacitors at the controller's ratios, the eight-unit sub-DAC then weighs 8 x 1.4278 / 10.6778 = 1.0697 Cu on the top plate. This is the weight that bridge_parasitic sets when it is off, and a pytest case checks it against the bridge in the array netlist.

In the tt run below, made with the earlier trim plate of 1.79 um (1.0146 Cu without parasitics), the extracted sub-DAC weighed 1.0151 to 1.0172 Cu over the four samples, slightly above the weight without parasitics. So the extracted parasitics at this corner move the sub-DAC weight by less than 0.3 %, and switching bridge_parasitic off hardly changed a figure. With the 2.015 um plate the tt samples gave 1.0689 to 1.0713 Cu (`signoff sim signoff/newsar.toml model --corner tt,ss,ff -j 2`, commit 54587d9). The table of figures below was not rerun with that plate.

## Switching effects off

An effect is switched off on the command line or in the environment:

```
python3 -m newsar.model --without ktc --without comparator_noise
make model CORNER=tt MODEL_WITHOUT="ktc comparator_noise"
```

signoff hands its environment to the command bench, so MODEL_WITHOUT reaches the model from make. Names may be separated by commas or spaces. A name that is not an effect stops the model with exit code 2 before any simulation. The model prints the effects that were on as a note, and the ones that were off as a second note. model_details.txt lists both.

All random draws of one sample share one generator. Switching off kT/C or comparator noise therefore changes the draws that the remaining noise takes, and the calibrated DNL can move by a few hundredths of an LSB from that alone.

## Figures with one effect off

These come from tt sample 1, with `python3 -m newsar.model --without NAME` run in a copy of that sample's folder of `signoff sim signoff/newsar.toml model --corner tt`, with its SIGNOFF settings, on 2026-12-24. The last row was run with all six names in MODEL_WITHOUT. The table was made before the top_plate_charge effect existed, when the model took each step from the common mode of its plates instead.

| Off | dnl_lsb | dnl_raw_lsb | inl_lsb | sndr_db | sfdr_db |
|---|---|---|---|---|---|
| none | 0.5066 | 0.8602 | 0.6191 | 59.305 | 78.60 |
| capacitor_errors | 0.4465 | 0.8549 | 0.7291 | 59.279 | 78.33 |
| bridge_parasitic | 0.5066 | 0.8656 | 0.6191 | 59.307 | 78.62 |
| ktc | 0.4825 | 0.8527 | 0.7931 | 59.351 | 76.33 |
| sampling_distortion | 0.4997 | 0.8514 | 0.6369 | 59.415 | 83.27 |
| comparator_noise | 0.4473 | 0.8431 | 0.6462 | 60.048 | 75.84 |
| comparator_offset | 0.5012 | 0.8666 | 0.6216 | 59.306 | 78.44 |
| all six | 0.4185 | 0.8225 | 0.5452 | 60.264 | 83.08 |

No code was missing in any of them. The comparator noise costs 0.7 dB of SNDR, and without the sampling-switch distortion the SFDR rises from 78.6 to 83.3 dB. kT/C (42 uV rms per side) costs less than 0.1 dB. With every effect off, the DNL and the SNDR of 60.3 dB are those of the sub unit grid of the ideal array.

## Records

Each run writes two files beside model_details.txt. Each begins with one comment line that names python -m newsar.model, the corner and the sample, and the effects that were off.

| File | Header | Rows |
|---|---|---|
| model_linearity.csv | `code,dnl_calibrated_lsb,inl_calibrated_lsb,dnl_uncalibrated_lsb,inl_uncalibrated_lsb` | codes 0 to 1023, nan for the end codes of each ramp and any code beyond them |
| model_spectrum.csv | `bin,frequency_hz,power_dbfs` | bins 0 to 4096 of the calibrated -0.5 dBFS tone, bin 0 nan because the mean is removed |

The bin powers are weighed as the SNDR is, with the Nyquist bin halved, so the bins other than the tone add up to the printed SNDR.

## Comparison with the transistors

The converter bench compares the model's codes, noise off, with the transistor codes of the DC set (model_diff_lsb). It also prints model_diff_fine_lsb, the largest distance between the model's code before the controller's final shift (its sums plus the code bias, over 2^11) and the middle of the transistor code. A model code k stands for real codes from k to k + 1, so a fine difference below 1 LSB means the codes differ by at most one, and the rest is the margin. Each input gets one log line with the transistor code, the model code and the fine code.
