# Oxide voltage above vdda at the phase edges

## Failure

The sample switch bench reports the largest gate-to-source, gate-to-drain or gate-to-well voltage in both input gates over the whole run, on its 0.1 ns grid, over vdda (oxide_ratio, row sampling_oxide, at most 1.0). With the bootstrap as first built the ratio was 1.051 at tt, 1.068 at ss and 1.060 at ff in the CI run of 2026-12-24 on commit 256a6f7. In steady tracking and hold every oxide is at or below vdda, and the excess lasts a few tens of picoseconds at the edges of on, onb and charge.

## Cause

We traced the excess with every internal node written out. There are three mechanisms in the cell and one outside it.

- Track start. charge releases the capacitor bottom before on rises. The edges of on and onb, and the start pair joining the control node (at vdda) to the bottom, then move the floating bottom by about 0.1 V while the upper node is still at ground. The boost node follows the bottom above vdda, so the refill device and the top pfet see up to 2.09 V at ff.
- Track start. onb falls fast, and the channel charge of the gate pull-down (xoff2) takes the off node and the gate 0.1 V below ground against the vdda gate of xoff1. The channel charge of xrest2 does the same to the rest and upper nodes against the vdda gate of xrest1.
- Hold start. The kick capacitor lifts control above the tracked input. The boost node then drops to about 0.88 of vdda once the bottom is grounded, and the weak control pull-up (0.42/1 um) leaves control near 1.76 V for about a nanosecond while upper is already at ground. This was the worst pair at ss and 85 C once the standard-vt refill device was in (1.084).
- The phase nets themselves pass the rails. on, onb and charge come from clock_gen, and each overshoots by 2 to 5 % at its edges through the Miller coupling of its output stage. Any device between a phase net and a rail carries that excess. The bench now prints it as phase_ratio.

A clamp cannot help, because the excess is about 0.1 V for tens of picoseconds and no kit device conducts that fast at that voltage.

## Fix

We changed the sequence in the cell and left its ports and the phases alone.

- The capacitor bottom is held by a series pair (xhold1 on on, xhold2 on hold) from the moment on rises until hold falls, 0.3 ns (ff) to 0.8 ns (ss) after onb, by which time upper is past half its swing. hold is onb through two inverters, the first slowed by a weak pfet and a 3 x 3 um MIM. In hold the pair is open until charge has grounded the bottom, because on is low, so the input pin is never pulled through xin.
- The gate pull-down xoff2 takes its gate from drop, onb through two more inverters with MIM loads. drop rises 0.07 to 0.19 ns behind onb, after the kick, and falls slowly 0.2 to 0.6 ns after onb, so xoff2's channel charge leaves through its own channel. The gate therefore starts to fall up to 0.19 ns later than before at the hold edge. It has its own inverters because a pull-down held on as long as the bottom hold fights the boost path and drains the capacitor (the hold error at -0.95 V rose from 0.66 to 1.00 mV at ss, 85 C).
- xraise is 1/0.35 um instead of 0.42/1 um, so control follows the boost node down within the hold edge. The kick capacitor is 1.5 x 1.5 um instead of 2 x 2 um.
- A dummy nfet of 0.84 um on rest, driven by on, takes up the charge that xrest2 releases as onb falls.
- The refill device is the standard-vt pfet_01v8 at 1/0.15 um, for the boost leakage at the ff, 85 C, 1.62 V crossing (see the note on boost charge leakage). It no longer raises the oxide figure.

The bench now also counts the oxides of the new devices and of xrest2, the gate-to-well voltage between onb and vdda, and the pull-down's drive in place of onb.

## Attempts

All on 2026-12-24. The figures in this table come from ngspice runs of the decks that `signoff sim signoff/newsar.toml sample_switch --corner ss` and `--corner ff` had written, with the candidate cell in place and every node written out. They use the bench's list of pairs before the new devices were added to it. The first row is the cell as found, with the standard-vt refill device, from `signoff sim signoff/newsar.toml sample_switch --corner ss --samples 0 -j 2 --out build/runs/base_ss` and the same at ff.

| Change | ss 85 C | ss -40 C | ff 85 C | ff -40 C | HD3 ss 85 C (dBFS) | hold error ss 85 C (mV) |
|---|---|---|---|---|---|---|
| none | 1.084 | 1.076 | 1.056 | 1.055 | -72.0 | 0.66 |
| start pair on onb inverted, pull-down on a slow inverter of on | 1.227 | 1.291 | 1.136 | 1.148 | -72.2 | 0.65 |
| bottom held by a node precharged on on and released by rest, pull-down on an inverter of on | 1.219 | 1.275 | 1.048 | 1.052 | -72.0 | 0.68 |
| as above, xraise 1/0.35 um | 1.072 | 1.093 | 1.055 | 1.048 | -71.7 | 0.75 |
| series hold pair (on, hold), hold and pull-down on onb through two inverters with 0.5 um devices | 1.053 | 1.045 | 1.029 | 1.027 | -71.5 | 0.77 |
| as above, short devices and a 3 x 3 um MIM for the delay | 1.050 | 1.045 | 1.029 | 1.029 | -70.7 | 1.00 |
| start pair waiting for the delayed copy of on | 1.249 | 1.270 | 1.102 | 1.097 | -37.3 | 629 |
| hold pair on the start node instead of the bottom | 1.078 | 1.055 | 1.072 | 1.066 | -70.8 | 0.96 |
| series hold, 0.42 um dummy on rest | 1.039 | 1.038 | 1.022 | 1.032 | -70.6 | 1.00 |
| as above, xraise 0.42/0.35 um | 1.036 | 1.038 | 1.031 | 1.040 | -70.7 | 0.98 |
| pull-down on its own inverters, without MIM loads | 1.040 | 1.038 | 1.034 | 1.034 | -71.6 | 0.74 |
| as above, 1.5 x 1.5 um MIM loads | 1.036 | 1.038 | 1.022 | 1.029 | -71.4 | 0.76 |
| as above, 0.84 um dummy, 2 x 2 um MIM on fast | 1.039 | 1.039 | 1.023 | 1.031 | -71.1 | 0.83 |
| xrest2 also on drop | 1.038 | 1.038 | 1.019 | 1.029 | -70.3 | 1.11 |
| kick capacitor 1.5 x 1.5 um (kept) | 1.039 | 1.040 | 1.021 | 1.030 | -71.1 | 0.81 |
| as kept, hold pair 2 um | 1.038 | 1.044 | 1.021 | 1.028 | -71.1 | 0.81 |

Two rows need a word. With the start pair waiting for the delayed copy of on, the kick alone pulls control only to about 0.7 V, the stronger xraise pulls it back, and the gate never boosts at ss. With the hold pair on the start node, onb's fall drags the start node and the bottom below ground through the kick. The inverter nodes of the two-inverter rows kicked to 1.08 to 1.11 of vdda with long devices or without loads, which is why the kept cell has short devices and MIM loads there.

Earlier on 2026-12-24, with the lvt refill device and the bench then in use, we tried a 3 x 3 um and an 8 x 8 um MIM from the capacitor bottom to ground and a 1.2 x 1.2 um kick capacitor. At ff they gave 1.054, 1.062 and 1.063 against 1.060, and none was kept.

## Results

`signoff sim signoff/newsar.toml sample_switch --corner tt,ss,ff --samples 0 -j 2 --out build/runs/sw_a1`, 2026-12-24, schematic cell with the extracted array, bench with the new pairs.

| Figure | tt 27 C | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|---|---|
| oxide_ratio | 1.033 | 1.031 | 1.036 | 1.040 | 1.039 | 1.030 | 1.021 |
| phase_ratio (clock_gen) | 1.035 | 1.034 | 1.036 | 1.053 | 1.040 | 1.030 | 1.024 |
| HD3 (dBFS) | -77.4 | -77.7 | -77.5 | -71.3 | -71.1 | -83.4 | -83.1 |
| hold error (mV) | 0.37 | 0.37 | 0.46 | 0.28 | 0.81 | 0.52 | 0.57 |
| boost power (uW) | 4.1 | 4.0 | 4.2 | 3.5 | 3.6 | 4.5 | 4.9 |

At every corner oxide_ratio is now at or below phase_ratio, so what is left comes from the phase nets of clock_gen. In the same runs we clipped on, onb and charge to the rails and recomputed the pairs from the written nodes, which is an estimate and not a simulation. The cell's own nodes then reach 1.018 to 1.024 of vdda at ss and ff, from the edges of on and onb coupling into the small inverter nodes, rest and the bottom. The bench's 0.1 ns grid also lands beside some peaks. The written waveforms show up to 0.011 more than the grid (ff, 85 C), so the grid figure is not a bound on the true peak.

The converter still converts with the new cell. After `make cosim array-gds` we ran `signoff sim signoff/newsar.toml converter --corner ss --samples 0 -j 2 --out build/runs/conv_ss`, and the same at ff (build/runs/conv_ff) and tt (build/runs/conv_tt), on 2026-12-24 with the extracted arrays and no mismatch samples.

| Row | tt | ss | ff | Limit |
|---|---|---|---|---|
| dc_accuracy | 0.27 LSB | 0.31 LSB | 0.72 LSB | at most 2 |
| model_agreement | 0 LSB | 1 LSB | 1 LSB | at most 1 |
| model_fine_agreement | 0.25 LSB | 0.42 LSB | 0.14 LSB | at most 0.5 |
| power | 0.126 mW | 0.089 mW | 0.184 mW | at most 1.2 (tt) |
| conversion_10msps | 0.27 LSB | 0.57 LSB | 1.38 LSB | at most 2 |

The boost power rose from about 1 to 4 uW for both gates, mostly the MIM loads of the new inverters, against an analog budget of 1.2 mW.

## Status

Open. sampling_oxide is missed at every corner, with a best of 1.021 at ff, 1.033 at tt and 1.040 at ss, against 1.068 as first built. The bootstrap sequence no longer sets the figure. The overshoot of on, onb and charge at the outputs of clock_gen does (phase_ratio 1.024 to 1.053), and a fix there, such as slower or tapered output stages, is needed before this row can be met. The cell's own excess of about 2 % would then be next.
