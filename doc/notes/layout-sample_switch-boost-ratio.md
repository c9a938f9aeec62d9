# Boost ratio lost to the drawn parasitics

## Failure

With the switch drawn and extracted, the boosted gate of xmn sat only 0.757 of vdda above the input while tracking at ss, 85 C, against 0.868 in the schematic. The on-resistance rose with it, and the converter at ss lost margin:

- ron_max_ohm 646 and 946 at ss, -40 C and 85 C, against 458 and 688 in the schematic
- sampling HD3 -68.8 and -69.6 dBFS, against -71.6 and -71.4 dBFS
- model_fine_agreement 0.850 LSB at ss, against 0.630 LSB with every block schematic
- the 130 MHz converter run at ss gave no settled conversion of the -0.95 V input, where the schematic run gave 0.93 LSB

The gate voltages come from ngspice runs of the bench decks of runs swx4_ss and sws_ss, cut at 100 ns and read at 60 ns. The converter figures are from runs conv_ss and conv_ss_schem in the table below.

## Cause

The bootstrap divides vdda between the boost capacitor and everything else on its upper side (boost, upper and gate) that does not follow the input. The schematic had only the device capacitances there, about 20 fF against the 134 fF of the 8 um capacitor. The drawing adds about 22 fF more, mostly boost to vss and the substrate (about 6.5 fF), boost to control (1.6 fF) and the couplings of upper to fixed nets. The effective divider fell from about 0.87 to 0.76.

## Fix

The boost capacitor is 11 by 11 um (about 250 fF) in both the schematic and the drawing. The gate now sits 0.841 (85 C) and 0.854 (-40 C) of vdda above the input at ss. The oxide ratio did not rise, because the excess comes from the phase edges and not from the steady boost.

| Run (2026-12-25) | Boost capacitor | HD3 at ss, -40 / 85 C (dBFS) | ron_max_ohm, -40 / 85 C | oxide_ratio at ss |
|---|---|---|---|---|
| `signoff sim signoff/sample_switch.toml sample_switch --corner ss --samples 0 -j 2 --schematic --out build/runs/sws_ss` | 8 um, schematic | -71.64 / -71.43 | 458 / 688 | 1.042 |
| `signoff sim signoff/sample_switch.toml sample_switch --corner ss --samples 0 -j 2 --out build/runs/swx4_ss` | 8 um, extracted | -68.75 / -69.56 | 646 / 946 | 1.040 |
| `signoff sim signoff/sample_switch.toml sample_switch --corner ss --samples 0 -j 2 --out build/runs/swx5_ss` | 11 um, extracted | -70.87 / -70.73 | 485 / 728 | 1.037 |

| Converter at ss (2026-12-25) | conv_ss_schem | conv_ss | conv_ss2 |
|---|---|---|---|
| Blocks | every block schematic | array and switch extracted, 8 um | array and switch extracted, 11 um |
| dc_error_lsb | 0.930 | 0.885 | 0.733 |
| gain_error_pct | 2.43 | 3.05 | 3.14 |
| code at -0.95 V / +0.95 V | 14 / 1010 | 11 / 1013 | 10 / 1013 |
| top_fixed_cu | 1.76 | 2.49 | 2.49 |
| model_diff_lsb | 1 | 1 | 1 |
| model_diff_fine_lsb | 0.630 | 0.850 | 0.675 |
| sub_min_v | 0.402 | 0.326 | 0.326 |
| 130 MHz, dc_error_lsb | 0.928 | no settled conversion of -0.95 V | no settled conversion of -0.95 V |

The commands were `signoff sim signoff/newsar.toml converter --corner ss --samples 0 -j 2 --out build/runs/NAME`, with `--schematic` for conv_ss_schem.

## Open

- model_fine_agreement at ss stays above its 0.5 LSB limit (0.675 LSB). It was already open on the schematic switch (0.575 LSB in the last CI run).
- At ss and 130 MHz the converter bench finds no conversion of the -0.95 V input that it counts as settled, with either boost capacitor. Only one conversion samples that level, the first after calibration, and at its sampling instant the differential input pin was still 0.058 LSB away from its value two cycles earlier, just over the bench's 0.05 LSB settling filter. The pin recovers from the charge that the switch draws through the 50 ohm source. That row (conversion_10msps) is a stretch row judged at tt only, where the extracted switch meets it (0.692 LSB at 130 MHz in run conv_tt, `signoff sim signoff/newsar.toml converter --corner tt --samples 0 -j 2 --out build/runs/conv_tt`, 2026-12-25).
