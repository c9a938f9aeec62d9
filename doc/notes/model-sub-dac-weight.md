# Sub-DAC weight and the calibrated DNL

The calibrated DNL of the model depends on where the sub-DAC weight sits through the bridge. The code grid of S1 and the cut cells at each capacitor transition set a floor (see the note on the ideal-array DNL), and on top of that floor a stored weight that is off by one or two steps of its measurement frame (about 0.09 LSB each) can make a code collect an extra cut piece. How many steps a code can take before that happens depends on the sub-DAC weight. We moved the bridge from about 1.015 Cu to about 1.07 Cu at tt, the middle of the valley that the sweep below shows.

## Sweep of the sub-DAC weight

The sweep scales the sub-DAC steps of a front end to each weight and runs the controller's own arithmetic (`Controller` in newsar/model.py) on the 2^20-point ramp of the model bench. "Exact" stores the true C1 to C3 and sub unit on the register grids in place of calibration. The other columns calibrate with 20 seeds of the noise generator (seeds 1 to 20) and give the worst DNL, with the count above 0.7 LSB in parentheses.

- Nominal: whole-unit capacitors, comparator noise 0.27 mV in conversion and 0.18 mV in calibration frames, kT/C 42 uV per side (the tt sample 1 figures of the run below). `python3 -m newsar.model sweep` (`make model-sweep`).
- ff sample 3: the block results of ff sample 3 of the model run below. `python3 -m newsar.model sweep --run build/runs/model/spec/model/ff_sample_3` (`make model-sweep SWEEP_RUN=...`).
- ss sample 2: the block results of ss sample 2 with the 1.79 um trim plate, from `signoff sim signoff/newsar.toml model --corner ss --samples 4 -j 1` on commit a991cd5, which gave 0.821 LSB at that sample as in CI. The same sweep command on that folder.

All three were run on 2026-12-24, the nominal one on commit 54587d9 and the other two on its working tree before the commit.

| Sub-DAC (Cu) | Nominal, exact | Nominal, median of 20 | Nominal, worst of 20 | ff sample 3, exact | ff sample 3, worst of 20 | ss sample 2, exact | ss sample 2, worst of 20 |
|---|---|---|---|---|---|---|---|
| 1.000 | 0.352 | 0.389 | 0.877 (1) | 0.653 | 1.000 (1) | 0.394 | 0.728 (1) |
| 1.005 | 0.375 | 0.403 | 0.413 (0) | 0.668 | 0.941 (1) | 0.416 | 0.735 (1) |
| 1.010 | 0.398 | 0.425 | 0.440 (0) | 0.681 | 0.895 (1) | 0.440 | 0.740 (1) |
| 1.015 | 0.420 | 0.446 | 0.457 (0) | 0.693 | 0.872 (1) | 0.461 | 0.773 (1) |
| 1.020 | 0.443 | 0.469 | 0.829 (4) | 0.629 | 0.825 (2) | 0.484 | 0.837 (2) |
| 1.025 | 0.466 | 0.489 | 0.829 (3) | 0.742 | 0.803 (5) | 0.758 | 0.785 (3) |
| 1.030 | 0.336 | 0.516 | 0.829 (4) | 0.700 | 0.755 (7) | 0.717 | 0.739 (6) |
| 1.035 | 0.342 | 0.537 | 0.829 (1) | 0.658 | 0.745 (4) | 0.674 | 0.728 (2) |
| 1.040 | 0.608 | 0.555 | 0.829 (1) | 0.616 | 0.808 (1) | 0.633 | 0.733 (2) |
| 1.045 | 0.566 | 0.586 | 0.829 (1) | 0.596 | 0.771 (1) | 0.590 | 0.736 (2) |
| 1.050 | 0.524 | 0.551 | 0.829 (1) | 0.590 | 0.733 (3) | 0.558 | 0.730 (1) |
| 1.055 | 0.482 | 0.509 | 0.829 (1) | 0.583 | 0.693 (0) | 0.517 | 0.735 (1) |
| 1.060 | 0.440 | 0.470 | 0.829 (1) | 0.576 | 0.659 (0) | 0.474 | 0.744 (1) |
| 1.065 | 0.397 | 0.429 | 0.829 (1) | 0.569 | 0.677 (0) | 0.433 | 1.145 (2) |
| 1.070 | 0.389 | 0.427 | 0.829 (1) | 0.562 | 0.694 (0) | 0.410 | 1.099 (1) |
| 1.075 | 0.395 | 0.433 | 0.829 (1) | 0.555 | 0.715 (1) | 0.423 | 1.059 (1) |
| 1.080 | 0.429 | 0.443 | 0.829 (1) | 0.549 | 0.729 (1) | 0.469 | 1.021 (1) |
| 1.085 | 0.475 | 0.483 | 0.947 (2) | 0.543 | 0.663 (0) | 0.514 | 0.983 (1) |
| 1.090 | 0.521 | 0.523 | 0.913 (2) | 0.536 | 0.673 (0) | 0.559 | 0.936 (3) |
| 1.095 | 0.566 | 0.560 | 0.882 (4) | 0.582 | 0.910 (2) | 0.605 | 0.896 (3) |
| 1.100 | 0.428 | 0.605 | 0.839 (6) | 0.523 | 0.914 (4) | 0.610 | 0.849 (3) |

The exact columns and the medians show the valley at about 1.055 to 1.085 Cu, with its floor at 1.065 to 1.075 Cu. The worst of 20 does not follow it. In the nominal column one seed (14) gives 0.829 LSB at every weight from 1.035 to 1.080 Cu: its C1 is stored 0.078 LSB high and its C2 0.094 LSB low, and the code at mid-scale (512) takes both. Storing either weight exactly brings that seed back to 0.39 LSB. The samples with mismatch add the uncalibrated C4 to C6 against C7, which lifts the exact figure of ff sample 3 to 0.56 LSB at 1.07 Cu.

## Bridge

The trim plate went from 1.79 um to 2.015 um in the schematic and the layout script, which makes the bridge about 1.43 Cu. The cell outline did not change. On the extracted array (`make array-gds`, then `signoff sim signoff/dac_array.toml bridge --corner tt,ss,ff --samples 8`, commit 54587d9):

| sub_weight, 3 fF on the sub node (Cu) | tt | ss | ff |
|---|---|---|---|
| no mismatch | 1.0691 | 1.0767 | 1.0614 |
| eight mismatch samples | 1.0665 to 1.0716 | 1.0740 to 1.0791 | 1.0586 to 1.0638 |

The corners span 0.015 Cu and the mismatch samples scatter with a standard deviation of 0.0017 Cu, so every corner and sample lies between 1.058 and 1.080 Cu, inside the valley. The junction capacitance on the sub node was left as it is. `signoff run signoff/dac_array.toml` passed with DRC and LVS clean, the share rows at -0.044, -0.033 and -0.006 fF (unchanged), bridge_weight at 1.061 Cu at ff and both planted faults caught. The model's own extraction put the sub-DAC at 1.069 to 1.071 Cu at tt, 1.071 to 1.074 Cu at ss and 1.065 to 1.068 Cu at ff.

## Model bench at the twelve samples

`signoff sim signoff/newsar.toml model --corner tt,ss,ff -j 2 --out build/runs/model` on the state of commit 54587d9 (2026-12-24):

| Sample | tt DNL (LSB) | ss DNL (LSB) | ff DNL (LSB) | tt SNDR (dB) | ss SNDR (dB) | ff SNDR (dB) |
|---|---|---|---|---|---|---|
| 1 | 0.676 | 0.705 | 0.699 | 59.00 | 59.07 | 57.77 |
| 2 | 0.454 | 0.447 | 0.546 | 59.06 | 59.36 | 58.43 |
| 3 | 0.473 | 0.490 | 1.297 | 58.78 | 59.30 | 56.99 |
| 4 | 0.439 | 0.462 | 0.659 | 59.35 | 59.42 | 58.54 |

model_dnl is missed at ss sample 1 (0.705 LSB) and ff sample 3 (1.297 LSB). model_missing_codes is 0 at all twelve. model_sndr (55 dB) is met, and the stretch row of 57 dB is missed at ff sample 3 with 56.99 dB. At ff sample 3 the stored sub unit came out 0.043 LSB (6 %) high, and with the sub unit stored exactly the same calibration gives 0.562 LSB. The stored sub unit of that sample scatters by 1.8 % (standard deviation of 200 seeds, mean -1.0 %), so this draw is an outlier of the frame noise, not an offset of the bridge.

## Seed study

`make model-seeds` (`python3 -m newsar.model seeds` on the twelve folders of the run above) repeats the whole model measurement of each sample with seeds 1 to 20, on that sample's block results. `--sub-dac-scale` scales the extracted sub-DAC steps to study another bridge on the same samples. Run on 2026-12-24, working tree of commit 54587d9 plus the scale option.

| Sub-DAC at tt (Cu) | Scale | Worst DNL of 240 (LSB) | Above 0.7 LSB | Missing codes, summed |
|---|---|---|---|---|
| 1.016 (the 1.79 um plate) | 0.95 | 1.000 | 19 | 20 |
| 1.050 | 0.9813 | 0.835 | 13 | 0 |
| 1.055 | 0.986 | 0.840 | 5 | 0 |
| 1.060 | 0.9907 | 0.846 | 5 | 0 |
| 1.070 (as built) | 1 | 1.297 | 6 | 0 |
| 1.080 | 1.0093 | 1.203 | 15 | 0 |

With the bridge as built, the worst DNL per sample was 0.63 to 0.80 LSB at tt and ss, and 0.67, 0.67, 1.30 and 0.70 LSB at ff samples 1 to 4. Between 1.055 and 1.07 Cu the count above 0.7 LSB hardly changes (5 to 6 of 240), which is within what twenty seeds can tell apart, and the 1.297 LSB at 1.07 Cu is one draw with a sub unit stored 6 % high (below). On both sides the count rises. At a scale of 0.9813 the ff samples (1.045 to 1.048 Cu) give 12 of the 13, and at 1.0093 the tt samples (1.079 to 1.081 Cu) give 7 of the 15 and the ff samples another 7. We kept 1.07 Cu. The worst codes of the worst seeds are spread over the whole range (144, 61 and 196 at ff sample 3, 273, 749 and 947 at tt sample 3, 70, 954 and 751 at ss sample 1), with no cluster near mid-scale or the ends. The target of the study, at most 0.6 LSB, is not reached at any weight.

## Attempts beyond the bridge

The frame changes that the start-up could afford were tried first in a scratch copy of the model's controller (subclasses of `Controller`, nothing in the RTL), on the block results of the twelve samples with seeds 1 to 20. Each counts the calibrations of 240 above 0.6 and 0.7 LSB.

| Controller | Worst DNL (LSB) | Above 0.6 LSB | Above 0.7 LSB |
|---|---|---|---|
| as built | 1.162 | 32 | 13 |
| four sub-DAC frames, the divider on the sum of both pairs | 1.197 | 21 | 14 |
| C4 measured against C5 to C7 and the sub-DAC, and stored | 1.078 | 31 | 17 |
| both | 1.086 | 27 | 15 |

Four sub-DAC frames bring the scatter of the stored sub unit at ff sample 3 from 1.8 % to 1.3 % (200 seeds), yet no variant lowers the count above 0.7 LSB. The variants draw the noise in another order, so single samples move either way, but none of them moves the tail. We therefore did not shorten the frames in the RTL.

A third check took the noise out of the calibration frames, on the same samples and seeds (worst of 240, above 0.7 LSB). The second row also drops the kT/C of the conversions, which hardly bears on a ramp histogram.

| Calibration frames | Worst DNL (LSB) | Above 0.7 LSB |
|---|---|---|
| as built | 1.162 | 13 |
| without comparator noise | 0.779 | 2 |
| without comparator noise and kT/C | 0.673 | 0 |

So the noise of the calibration frames makes the tail, and without it the frame grid and the uncalibrated C4 to C6 leave at most 0.67 LSB. At ff sample 3 the stored C1 has a standard deviation of 0.23 LSB over 200 seeds, C2 0.13 LSB and C3 0.09 LSB, because each is measured once against the stored weights below it. One or two frame steps in the wrong direction are enough to add a cut piece of the grid to a code, as in the nominal seed 14 above. More sub-DAC frames or a calibrated C4 do not reach these errors. Repeating the C3, C2 and C1 frames would, but they take 82 edges, against 6 left under the 160-cycle limit and about 38 that shorter frames would free.

## With the top-plate charge in the model

The runs above were made before the model took each step from the charge curve of its own top plate (note on top-plate charge). The same bench on the merged tree (`signoff sim signoff/newsar.toml model --corner tt,ss,ff -j 2 --out build/runs/model`, commit fecdce9, 2026-12-24) gave:

| Sample | tt DNL (LSB) | ss DNL (LSB) | ff DNL (LSB) | tt SNDR (dB) | ss SNDR (dB) | ff SNDR (dB) |
|---|---|---|---|---|---|---|
| 1 | 0.664 | 0.700 | 0.744 | 58.03 | 58.86 | 56.88 |
| 2 | 0.485 | 0.450 | 0.592 | 58.31 | 59.24 | 57.79 |
| 3 | 0.490 | 0.466 | 0.486 | 58.13 | 59.05 | 57.49 |
| 4 | 0.462 | 0.477 | 0.514 | 57.96 | 59.12 | 57.89 |

The sub-DAC came out at 1.062 to 1.065 Cu at ff, 1.066 to 1.068 Cu at tt and 1.069 to 1.072 Cu at ss. `make model-seeds` on that run gave a worst DNL of 0.860 LSB over 240 calibrations (ss sample 3), with 12 above 0.7 LSB and no missing code. The worst of 20 seeds was 0.70 to 0.74 LSB at ff, 0.49 to 0.86 LSB at ss and 0.70 to 0.81 LSB at tt, and the medians 0.45 to 0.60 LSB.

The curve of the top plates adds to the tail. With the effect switched off on the same block results and seeds, ff sample 1, tt sample 1 and ss sample 3 gave 0.669, 0.676 and 0.576 LSB at worst and none above 0.7 LSB (scratch script over `model.front_end(..., without=("top_plate_charge",))`). Most of the curve comes from the pfet dummy of the calibration switch, whose gate sits at ground through every conversion, so its channel forms as the top plate rises past the threshold (12 fF of the 19 fF between 0.4 and 0.9 V at tt sample 1, from the charge deck with and without it). We tried the calibration switch without that dummy at ff (`signoff sim signoff/newsar.toml model --corner ff -j 2`, then `make model-seeds`, on a working copy of commit fecdce9). The stored C1 then agreed with its step within 0.15 LSB, and the INL fell from 1.35 to 1.07 LSB at sample 1, but the count above 0.7 LSB stayed at 6 of 80 and the worst was 1.306 LSB (ff sample 3, a sub unit stored 6 % high). The dummy was kept.

## Status

model_dnl stays unmet with the bridge at 1.07 Cu (0.744 LSB at ff sample 1 in the merged run above, 1.297 LSB at ff sample 3 before the merge). The bridge change is kept because it lowers the count of calibrations above 0.7 LSB from 19 to 6 of 240 against the 1.79 um plate on the same block results (seed study before the merge). After the merge the count is 12 of 240 and the worst 0.860 LSB, against the study's target of 0.6 LSB. With the calibration frames free of noise the worst is still 0.673 LSB (table above), so the target needs more than the bridge and the frame order: less noise in the measurement frames or frames that the 160-cycle start-up does not have.
