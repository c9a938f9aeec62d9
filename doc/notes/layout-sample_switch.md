# Drawn sampling switch

The sampling switch is drawn by one klayout.db script, `layout/sample_switch.py`, which writes `build/gds/sample_switch.gds` with top cell sample_switch. The transistors and MIM capacitors come from the kit's own Magic generators, and the script places them and draws every well, wire and via itself. `make switch` draws the cell and runs `signoff run signoff/sample_switch.toml`, which checks DRC (KLayout and Magic), LVS and the capacitance-only extraction, then runs the sample switch bench on the extracted switch and the extracted array. In signoff/newsar.toml the switch has its layout key, so every converter and model run uses the extracted cell.

![Drawn sampling switch](../sample_switch.png)

The figure was made by `make switch-figure` (2026-12-25).

## Floorplan

The 29 transistors stand in one row, each in its own tap ring from the generator, with 0.7 um between rings. Above the row runs one channel of eleven metal3 tracks at 1 um pitch, and the five MIM capacitors sit above the channel.

- The top-plate devices (xmn, xdn, xdp, xmp) are neighbours, with each dummy beside its device, so the top track is 9 um long.
- The gate pull-down (xoff1, xoff2) and the follower pair stand on one side of the boost pfets and xmn on the other, so the gate track is 21 um long and the boost track 8 um.
- The four pfets on the boost node share one drawn nwell, tied to boost through one ring. xdp and xmp share a well on vdda, as do each pair of inverter pfets.
- Each inverter pair stands next to the device it drives (drop beside xoff2, hold beside xhold2), and its MIM load sits above it.
- The 11 um boost capacitor sits over the boost pfets, and the kick capacitor over the follower pair.
- The nfets sit on the substrate, which is tied to vss through the ring of xbottom only.

## Wiring

- Every device has one gate contact, on top. The gate climbs straight up on metal2, and drain and source step out 0.55 um sideways on metal2 before they climb, so the three climbs never meet.
- Each climb ends in a via2 on its net's track. Nets whose spans do not meet share a track, and the script refuses a track assignment where two spans come closer than 0.6 um.
- The nearest tracks carry the boosted nodes and the top plate (gate, boost, top, upper). The vss and vdda tracks run between bottom, onb and on, to keep the phase nets apart.
- The capacitors drop onto their tracks on metal4.
- Every port (in, top, on, onb, charge, vdda, vss) is labelled on its metal3 track in the top cell.

The subcircuit no longer takes wn and wp, because no deck set them and the drawing has one size. The schematic now gives xmn 2 um, xmp 1 um, xdn 1 um and xdp 0.5 um directly.

## Results

| Figure | Value |
|---|---|
| DRC, KLayout and Magic | no violation |
| LVS | match |
| Cell area (sample_switch.area_um2) | 2131.6 um² (79.89 by 26.68 um) |
| Wiring capacitance (sample_switch.wiring_fF) | 140.1 fF |
| Top net, all extracted capacitance | 5.58 fF (vss 1.40, vdda 0.95, onb 0.93, in 0.83, upper 0.67, on 0.61) |
| Gate net, all extracted capacitance | 5.59 fF |
| Boost net, all extracted capacitance | 24.1 fF, of which 11.7 fF to the capacitor's own bottom plate |

These come from `signoff run signoff/sample_switch.toml -j 2` (2026-12-25). The net capacitances are the sums of the coupling capacitors on each net in the extracted netlist of that run. Magic also reports larger junction areas on the top net than the schematic gives (2.0 um² of nfet diffusion against 1.16 um²), which the bench's top-plate load includes.

The sample switch bench at ss, extracted against schematic:

| Figure | Schematic (sws_ss) | Extracted (swx5_ss) |
|---|---|---|
| hd3_dbfs, -40 C / 85 C | -71.64 / -71.43 | -70.87 / -70.73 |
| oxide_ratio | 1.042 | 1.037 |
| phase_ratio | 1.058 | 1.033 |
| ron_max_ohm, -40 C / 85 C | 458 / 688 | 485 / 728 |
| load_in_ff, -40 C / 85 C | 5.57 / 6.07 | 12.84 / 13.43 |
| boost_power_uw, -40 C | 3.48 | 6.21 |
| hold_error_mv, 85 C | 0.72 | 1.75 |

The schematic column was run with the 8 um boost capacitor, before the change described in the note on the boost ratio. Both runs are `signoff sim signoff/sample_switch.toml sample_switch --corner ss --samples 0 -j 2 --out build/runs/NAME`, the first with `--schematic`. The hold error is largest at the first sample after power-up, with the boost capacitor empty. The top-plate load doubles, which moves top_fixed_cu in the converter by about 0.27 Cu at ss.

## Sign-off

`signoff run signoff/sample_switch.toml -j 2` (2026-12-25, on commit caa3373) passes lock, DRC, LVS, extraction and the planted fault, and fails spec. Both rows are reported as not yet signed off because the bench also holds clock_gen, cal_switch, dac_driver and sub_reset, which have no layout. signoff therefore labels the figures as schematic figures, although the switch and the array in them are the extracted cells. The verdict is SIGNOFF FAIL until those rows stand in signoff/pending.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| sampling_hd3 (dBFS, ss at -40 C and 85 C) | at most -63 | | -70.87 / -70.73 | |
| sampling_oxide | at most 1.0 | 1.026 | 1.037 | 1.028 |

sampling_oxide stays unmet, as on the schematic (1.037, 1.042 and 1.037 at tt, ss and ff in the last recorded run), because the excess comes from the phase edges of clock_gen and the bootstrap sequence (see the note on oxide voltage above vdda). The drawing does not add to it once the phase tracks are shielded.

The planted fault of this configuration (tests/faults/sample_switch_cascode_well.patch) draws the cascode pfet in a well of its own on vdda, and LVS catches it. In signoff/newsar.toml the fault sampling_gate_narrow now narrows xmn to 0.5 um in both the drawing and the schematic, so LVS still matches and the extracted switch carries the slip into the model. We checked that the patch applies and that the patched drawing passes DRC and LVS against the patched schematic. We did not run the fault's model row.

## Converter on the extracted switch

Every run is `signoff sim signoff/newsar.toml converter --corner C --samples 0 -j 2 --out build/runs/NAME` on 2026-12-25, with the extracted array and the extracted switch with its 11 um boost capacitor.

| Figure | tt (conv_tt) | ss (conv_ss2) | ff (conv_ff) |
|---|---|---|---|
| dc_error_lsb | 0.693 | 0.733 | 0.496 |
| gain_error_pct | 3.76 | 3.14 | 4.47 |
| code at -0.95 V / +0.95 V | 7 / 1016 | 10 / 1013 | 4 / 1020 |
| top_fixed_cu | 3.17 | 2.49 | 3.91 |
| model_diff_lsb | 1 | 1 | 0 |
| model_diff_fine_lsb | 0.172 | 0.675 | 0.178 |
| dc_error_lsb at 130 MHz | 0.692 | no settled conversion of -0.95 V | 0.669 |

Every locked row of the converter bench holds at these three corners except model_fine_agreement at ss, which was already open. The top-plate parasitic at ff (3.91 Cu) is over the 3.5 Cu that the code range allows in the architecture's budget, and the +0.95 V input lands at code 1020 against the row's 1022. The switch adds about 7 fF to each top plate against its schematic, which at ff is 0.38 Cu. Most of it is the wiring and contacts of the top net (5.6 fF in the extraction), and the rest is the larger junction area that Magic reports. Moving the drain and source climbs from 0.55 to 0.8 um beside the gate climbs took the top net only from 5.58 to 5.46 fF (`signoff extract signoff/sample_switch.toml sample_switch`, 2026-12-25), so the couplings of the top net sit mostly inside the devices and to the rails, and the change was not kept.

## Model on the extracted switch

The model takes its tracking and charge blocks from the same extracted cell. Nominal runs without mismatch samples, `signoff sim CONFIG model --corner C --samples 0 -j 2 --out build/runs/NAME` on 2026-12-25. The schematic-switch run used a scratch copy of signoff/newsar.toml without the switch's layout key.

| Figure | ss, schematic switch (model_ss_base) | ss, extracted (model_ss) | ff, extracted (model_ff) |
|---|---|---|---|
| dnl_lsb | 0.685 | 0.701 | 0.683 |
| dnl_raw_lsb | 0.642 | 0.618 | 0.841 |
| missing_codes | 0 | 0 | 0 |
| sndr_db | 58.91 | 58.71 | 57.24 |

The DNL at ss moves by 0.016 LSB and crosses the 0.7 LSB limit of model_dnl, which was already open on its thin margin (see the note on the thin margin of the model DNL). SNDR keeps more than 2 dB over 55 dB.

## Failures on the way

The two design failures have their own notes (the boost ratio lost to the drawn parasitics, and onb driven past the rails by its own tracks). The others were slips of the drawing, each found by DRC or LVS.

### The first drawing, in two channels

- Failure. With drains and sources routed above the row and gates below, joined by metal4 across the row, the timing nets fast, drop, slow and hold each carried 13 to 17 fF of wiring against MIM loads of a few femtofarads. At ss the oxide ratio was 1.113, the hold error 8.9 mV at 85 C and the boost current 8.4 uW against 3.5 uW (run swx_ss, `signoff sim signoff/sample_switch.toml sample_switch --corner ss --samples 0 -j 2 --out build/runs/swx_ss`).
- Cause. The row was 80 um long with every inverter at one end, and each net that had a gate and a drain crossed the whole channel height twice.
- Fix. One channel above the row, and a device order that keeps each net's pins together. The timing nets fell to 3.6 to 7.3 fF (runs swx2_ss and swx3_ss).

### Unused gate pads

- Failure. DRC found 29 metal1 areas under 0.083 um² (m1.6).
- Cause. The generator puts a gate contact at both ends of the poly, and the unused one is a bare 0.29 by 0.23 um pad.
- Fix. The generator is asked for the upper contact only (botc 0).

### MIM capacitors under 2 um

- Failure. LVS found the kick and drop capacitors 2 by 2 um against 1.5 by 1.5 um.
- Cause. The generator clamps to its own 2 um minimum.
- Fix. The script passes wmin and lmin with the size. The kit's rule allows 1 um (capm.1), and DRC is clean.

### Crossing on a capacitor drop

- Failure. LVS found slow shorted to vss in the two-channel drawing.
- Cause. A metal4 crossing of slow fell on the vss drop of the drop capacitor.
- Fix. Crossings were placed clear of every drop. The single-channel drawing has no crossings.

### Well runs across nfets

- Failure. Magic found nfet diffusion and ptaps inside an nwell (diff/tap.9, diff/tap.11), and LVS shorted in to vdda and vss.
- Cause. The script joined every pfet on a well net into one run, across the nfets between them.
- Fix. A well run is broken by every device that is not on the same well.
