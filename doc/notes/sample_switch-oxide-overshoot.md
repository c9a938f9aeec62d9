# Oxide voltage above vdda at the phase edges

## Failure

The sample switch bench reports the largest gate-to-source, gate-to-drain or gate-to-well voltage in both input gates over the whole run, over vdda (oxide_ratio, row sampling_oxide, at most 1.0). With the bootstrap as first built the ratio was 1.051 at tt, 1.068 at ss and 1.060 at ff in the CI run of 2026-12-24 on commit 256a6f7. In steady tracking and hold every oxide is at or below vdda, and the excess lasts a few tens of picoseconds at the edges of on, onb and charge.

The bench first read these voltages on its 0.1 ns print grid, which lands beside peaks that last tens of picoseconds. It now reads them on the simulator's own time points and prints the grid figures beside them (oxide_ratio_grid, phase_ratio_grid).

## Cause

We traced the excess with every internal node written out. There are three mechanisms in the cell and one outside it.

- Track start. charge releases the capacitor bottom before on rises. The edges of on and onb, and the start pair joining the control node (at vdda) to the bottom, then move the floating bottom by about 0.1 V while the upper node is still at ground. The boost node follows the bottom above vdda, so the refill device and the top pfet see up to 2.09 V at ff.
- Track start. onb falls fast, and the channel charge of the gate pull-down (xoff2) takes the off node and the gate 0.1 V below ground against the vdda gate of xoff1. The channel charge of xrest2 does the same to the rest and upper nodes against the vdda gate of xrest1.
- Hold start. The kick capacitor lifts control above the tracked input. The boost node then drops to about 0.88 of vdda once the bottom is grounded, and the weak control pull-up (0.42/1 um) leaves control near 1.76 V for about a nanosecond while upper is already at ground. This was the worst pair at ss and 85 C once the standard-vt refill device was in (1.084).
- The phase nets themselves pass the rails. on, onb and charge come from clock_gen, and each overshot by 2 to 6 % at its edges (on 1.058, onb 1.042 and charge 1.041 at ss, -40 C). Any device between a phase net and a rail carries that excess. The bench prints it as phase_ratio.

We separated the two possible sources of the phase overshoot by simulation. With every device that a phase net drives in the switches moved onto fixed rails, so that the loads stayed but nothing coupled back, on still reached 1.053, onb 1.034 and charge 1.040 at ss, -40 C. The overshoot is therefore the output stages' own gate-drain charge, which arrives from a fast input edge before the stage turns. The boosted nodes add about 0.005 through the devices the phase nets drive. Once the output stages were mended, a second, slower coupling showed: in hold, control recovers toward the boost node and lifts onb about 1 % past vdda through the kick capacitors of the four gates on the bench, for as long as the onb pull-up allows.

The same gate-drain charge moves the small nodes inside the cell. At track start the fall of onb takes fast and slow below ground before their inverters turn, and the channel charge of xrest2 takes rest and upper below ground. At the first track start and at ff, -40 C, the kick capacitor drags control and, through the start pair, the bottom about 30 mV below ground. At ss, -40 C the boost node sits at vdda while upper dips below ground.

A clamp cannot help, because the excess is about 0.1 V for tens of picoseconds and no kit device conducts that fast at that voltage.

## Fix

We changed the sequence in the cell and left its ports and the phases alone.

- The capacitor bottom is held by a series pair (xhold1 on on, xhold2 on hold) from the moment on rises until hold falls, 0.3 ns (ff) to 0.8 ns (ss) after onb, by which time upper is past half its swing. hold is onb through two inverters, the first slowed by a weak pfet and a 3 x 3 um MIM. In hold the pair is open until charge has grounded the bottom, because on is low, so the input pin is never pulled through xin.
- The gate pull-down xoff2 takes its gate from drop, onb through two more inverters with MIM loads. drop rises 0.07 to 0.19 ns behind onb, after the kick, and falls slowly 0.2 to 0.6 ns after onb, so xoff2's channel charge leaves through its own channel. The gate therefore starts to fall up to 0.19 ns later than before at the hold edge. It has its own inverters because a pull-down held on as long as the bottom hold fights the boost path and drains the capacitor (the hold error at -0.95 V rose from 0.66 to 1.00 mV at ss, 85 C).
- xraise is 1/0.35 um instead of 0.42/1 um, so control follows the boost node down within the hold edge. The kick capacitor is 1.5 x 1.5 um instead of 2 x 2 um.
- A dummy nfet of 0.84 um on rest, driven by on, takes up the charge that xrest2 releases as onb falls.
- The refill device is the standard-vt pfet_01v8 at 1/0.15 um, for the boost leakage at the ff, 85 C, 1.62 V crossing (see the note on boost charge leakage). It no longer raises the oxide figure.

The bench now also counts the oxides of the new devices and of xrest2, the gate-to-well voltage between onb and vdda, and the pull-down's drive in place of onb.

A second round changed the phase outputs of clock_gen and three parts of the cell, as listed below. It brought the oxide figure to 1.014 to 1.019, but it moves the converter's transistor codes against the model at ff, so it is held back and the design stays as the first round left it (see Results).

- Each phase output has a neutralizing MIM from the node one stage ahead of its input, which moves the other way slightly earlier and cancels the output stage's gate-drain charge: 2.5 x 2.5 um from sample to on and 1.8 x 1.8 um from sampleb to onb. The sampleb inverter is doubled (2/4 um) because it now drives the onb neutralizer.
- The track edge of both nets is driven at half strength (on pull-up 4 um, onb pull-down 2 um), so onb falls more slowly into the small nodes of the cell, and on rises with it. The hold edge keeps its full-strength devices because the kick needs the fast rise of onb.
- charge is cut directly from the controller's sample edge, which has no earlier copy of the other sense. It gets MIM loads instead (5 x 5 um on charge, 3 x 3 um on cmid).
- In the cell the kick capacitor is 1.2 x 1.2 um, the MIM on fast is 2.5 x 2.5 um and hold has a 1.5 x 1.5 um MIM. A 3 x 3 um MIM on fast gives the same oxide figure but raises the hold error at ss, 85 C from 0.90 to 1.04 mV.

The neutralizers also kick their source nodes back. sampleb inside clock_gen now peaks at 1.05 to 1.08 of vdda (1.04 at ss, -40 C before, from the controller's 80 ps edge alone), and samplei at 1.03 to 1.05. The bench does not count these nodes, and no row holds them.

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

Later on 2026-12-24 we worked on the phase nets and the remaining cell excess. Each of these runs is ngspice on the decks that `signoff sim signoff/newsar.toml sample_switch --corner tt,ss,ff --samples 0 -j 2 --out build/runs/sw_a1` had written, with the candidate clock_gen and cell in place, cut after 60 ns (first group) or 170 ns (second group), so no HD3 is given. Figures are the largest of the bench's oxide pairs, the largest excursion of on, onb and charge past either rail, and the peak of sampleb inside clock_gen, all over vdda and on the simulator's own time points. Three rows kept no node data and give the bench's grid figure. The first group was read at ss, -40 C and ff, 85 C, the second at ss, 85 C and ff, -40 C, where the excess then sat.

| Change (60 ns) | oxide ss / ff | phase ss / ff | sampleb ss / ff |
|---|---|---|---|
| none (cut at 100 ns, ss only) | 1.039 (grid) | 1.058 | 1.038 |
| switch loads on fixed rails (diagnosis only, ss only) | | 1.053 | 1.038 |
| neutralizers 1.5 x 1.5 um on on and onb, 1 x 1 um from onl1 to charge | 1.019 / 1.017 (grid) | 1.040 / 1.021 | 1.071 / 1.041 |
| neutralizers 2.5 x 2.5 um, 3 x 3 um MIM on charge | 1.021 / 1.014 (grid) | 1.022 / 1.013 | 1.146 / 1.105 |
| neutralizers 3.5 and 3 um, 5 x 5 um on charge, 3 x 3 um on cmid | 1.021 / 1.015 | 1.014 / 1.012 | 1.183 / 1.137 |
| neutralizers 3 and 2.5 um, 3 x 3 um on charge, 1.5 um from onl1 to charge | 1.021 / 1.012 (grid) | 1.020 / 1.012 | 1.146 / 1.104 |
| third row, neutralizer from on into fast, MIM on hold | 1.026 / 1.025 | 1.030 / 1.042 | 1.178 / 1.135 |
| third row, neutralizers from on into fast and slow, from onb into drop | 1.034 / 1.035 | 1.048 / 1.066 | 1.148 / 1.120 |
| third row, MIM on hold, 3 x 3 um MIM on fast | 1.013 / 1.012 | 1.014 / 1.011 | 1.183 / 1.137 |
| slow predriver (l 0.5 um), 3 x 3 um MIM loads, no neutralizers | 1.150 / 1.080 | 1.019 / 1.011 | 1.079 / 1.089 |
| 4 x 4 um MIM loads on on and onb, no neutralizers | 1.027 / 1.020 | 1.032 / 1.021 | 1.038 / 1.022 |
| neutralizers 3 and 2 um, sampleb inverter doubled, cell as two rows up | 1.018 / 1.017 | 1.009 / 1.011 | 1.072 / 1.056 |
| as above, neutralizers 3.5 and 2.5 um, 3 x 3 um MIM on onb | 1.014 / 1.017 | 1.009 / 1.011 | 1.074 / 1.070 |

| Change (170 ns) | oxide ss 85 C / ff -40 C | phase ss 85 C / ff -40 C | sampleb ss 85 C / ff -40 C |
|---|---|---|---|
| as run sw_h2 below | 1.020 / 1.018 | 1.012 / 1.013 | 1.080 / 1.059 |
| onb pull-down 2 um | 1.014 / 1.025 | 1.011 / 1.012 | 1.080 / 1.057 |
| onb pull-down 1 um | 1.018 / 1.027 | 1.011 / 1.012 | 1.077 / 1.055 |
| kick capacitor driven from hold | 1.041 / 1.026 | 1.007 / 1.007 | 1.098 / 1.072 |
| kick capacitor driven from drop | 1.071 / 1.058 | 1.006 / 1.008 | 1.098 / 1.072 |
| all four output devices halved | 1.023 / 1.026 | 1.023 / 1.026 | 1.050 / 1.033 |
| on stage and onb pull-down halved | 1.013 / 1.020 | 1.011 / 1.014 | 1.087 / 1.067 |
| on stage and onb pull-down halved, onb pull-up 16 um, sampleb inverter 3/6 um | 1.023 / 1.040 | 1.022 / 1.015 | 1.113 / 1.097 |
| as above, hold pair 2 um | 1.023 / 1.021 | 1.023 / 1.022 | 1.112 / 1.097 |
| weak predriver pull-ups, no neutralizers | 1.092 / 1.101 | 1.043 / 1.017 | 1.026 / 1.018 |
| as above, small neutralizers | 1.085 / 1.099 | 1.013 / 1.012 | 1.028 / 1.017 |
| sampleb pull-up 1 um | 1.020 / 1.018 | 1.011 / 1.013 | 1.121 / 1.039 |
| sampleb pull-up 0.5 um, on neutralizer 1.5 um | 1.023 / 1.027 | 1.016 / 1.013 | 1.097 / 1.039 |
| on pull-up 4 um and onb pull-down 2 um | 1.015 / 1.014 | 1.012 / 1.016 | 1.073 / 1.053 |
| on pull-up 4 um only | 1.023 / 1.019 | 1.012 / 1.016 | 1.084 / 1.064 |
| track edge halved, onb pull-up 12 um | 1.017 / 1.021 | 1.017 / 1.019 | 1.109 / 1.084 |
| track edge halved, kick capacitor 1.2 x 1.2 um (kept) | 1.015 / 1.014 | 1.011 / 1.017 | 1.076 / 1.056 |
| as kept, on pull-up 6 um | 1.014 / 1.020 | 1.010 / 1.012 | 1.074 / 1.053 |
| as kept, hold pair 2 um | 1.016 / 1.014 | 1.017 / 1.027 | 1.076 / 1.056 |
| as kept, on pull-up 6 um and hold pair 2 um | 1.015 / 1.014 | 1.011 / 1.019 | 1.073 / 1.053 |

Two rows need a word. Driving the kick from hold or drop keeps it off onb, but the late fall of the kick drags control below ground once the start pair has joined it to the bottom. The weak predriver pull-ups cure the phase nets and the sampleb overshoot, but onb then falls well after on rises and the same drag reaches 0.16 V.

For the hold error we ran the whole deck at ss, 85 C: the first cell with the new clock_gen gave 0.80 mV and 1.023, a 3 x 3 um MIM on fast 1.04 mV and 1.019, a MIM on hold alone 0.81 mV, a 1.5 um fast pull-down with the 3 x 3 um MIM 1.08 mV, and a 2.5 x 2.5 um MIM on fast 0.90 mV and 1.019.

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

The second round was run the same way, each with `signoff sim signoff/newsar.toml sample_switch --corner tt,ss,ff --samples 0 -j 2 --out build/runs/NAME` on 2026-12-24, with the bench that reads the peaks on the simulator's time points. sw_h1 has the phase neutralizers and the MIMs on fast (3 x 3 um) and hold, sw_h2 the 2.5 x 2.5 um MIM on fast, and sw_h3 the half-strength track edge and the 1.2 x 1.2 um kick capacitor (kept).

| Figure | tt 27 C | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|---|---|
| oxide_ratio, sw_h1 | 1.016 | 1.016 | 1.015 | 1.018 | 1.020 | 1.018 | 1.017 |
| oxide_ratio, sw_h2 | 1.016 | 1.018 | 1.015 | 1.018 | 1.020 | 1.018 | 1.017 |
| oxide_ratio, sw_h3 | 1.014 | 1.017 | 1.014 | 1.019 | 1.014 | 1.014 | 1.014 |
| oxide_ratio_grid, sw_h3 | 1.014 | 1.016 | 1.013 | 1.019 | 1.014 | 1.013 | 1.012 |
| phase_ratio, sw_h3 | 1.014 | 1.014 | 1.014 | 1.011 | 1.013 | 1.017 | 1.016 |
| phase_ratio_grid, sw_h3 | 1.014 | 1.014 | 1.014 | 1.011 | 1.011 | 1.017 | 1.016 |
| HD3 (dBFS), sw_h3 | -77.2 | -77.5 | -77.3 | -70.8 | -70.8 | -83.3 | -83.0 |
| hold error (mV), sw_h3 | 0.39 | 0.39 | 0.48 | 0.30 | 0.92 | 0.56 | 0.60 |
| boost power (uW), sw_h3 | 4.9 | 4.8 | 5.0 | 4.2 | 4.4 | 5.4 | 5.7 |

In sw_h1 the hold error at ss, 85 C was 1.04 mV and HD3 -70.3 dBFS at ss, -40 C. The time-point reading is up to 0.003 above the grid (ff, 85 C). At the ff_hot_low crossing, `signoff sim benches/crossings.toml sample_switch --corner ff_hot_low -j 2 --out build/runs/sw_h3_cross` gave an oxide ratio of 1.015, a phase ratio of 1.016, HD3 of -79.1 dBFS and a hold error of 0.65 mV.

What is left is spread over many nodes, each 1 to 2 % past a rail for tens of picoseconds. In sw_h3 at ss, -40 C the largest pairs are the boost node against upper as upper dips below ground at track start (1.019), the bottom against on at the first track start (1.017), drop above vdda (1.016) and fast below ground (1.016). At ff, -40 C on itself passes vdda by 1.7 % about 0.4 ns after track start, from the cell's rising nodes coupling back through the devices on drives, with the on pull-up now at half strength.

The second round does not hold the converter rows. After `make cosim array-gds` we ran `signoff sim signoff/newsar.toml converter --corner C --samples 0 -j 2 --out build/runs/NAME` on 2026-12-24 at ss, ff and tt with the second round (conv_h3_C), and at ss and ff with the design of the first round on the same tree (conv_base_C). At ff we also ran the second round's clock_gen with the first round's cell (conv_clk_ff) and the clock_gen of sw_h1 with the second round's cell (conv_cg_ff).

| Row (limit) | conv_base_ss | conv_h3_ss | conv_base_ff | conv_h3_ff | conv_clk_ff | conv_cg_ff | conv_h3_tt |
|---|---|---|---|---|---|---|---|
| dc_accuracy (2 LSB) | 0.52 | 0.52 | 1.17 | 0.57 | 0.54 | 0.54 | 0.81 |
| model_agreement (1 LSB) | 1 | 1 | 1 | 1 | **2** | **2** | 0 |
| model_fine_agreement (0.5 LSB) | **0.59** | **0.60** | 0.37 | **0.75** | **0.81** | **0.81** | 0.11 |
| power (1.2 mW at tt) | 0.089 | 0.092 | 0.184 | 0.187 | | | 0.130 |
| conversion_10msps (2 LSB) | 0.52 | 0.51 | 1.01 | 1.01 | | | 0.81 |

Figures in bold miss their limit. The fine difference at ss is missed on this tree with or without the second round (0.42 in the runs of the first round, which came before later merges). At ff the neutralizers and MIM loads of clock_gen alone move the transistor codes by about +0.4 LSB at -0.95 V and -0.4 LSB at +0.95 V, a gain change of about 0.08 % that the model does not see, because its decks drive the gates with their own phases. The sample switch bench shows no such change in the held value (hold error 0.60 against 0.57 mV at ff), so the shift comes from the timing of the hold edge against the rest of the converter, which we have not traced.

The design that stays is the first round's, read with the new bench: `signoff sim signoff/newsar.toml sample_switch --corner tt,ss,ff --samples 0 -j 2 --out build/runs/sw_base2`, 2026-12-24.

| Figure | tt 27 C | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|---|---|
| oxide_ratio | 1.037 | 1.038 | 1.036 | 1.042 | 1.040 | 1.032 | 1.037 |
| oxide_ratio_grid | 1.033 | 1.031 | 1.036 | 1.040 | 1.039 | 1.030 | 1.021 |
| phase_ratio | 1.037 | 1.042 | 1.036 | 1.058 | 1.042 | 1.032 | 1.037 |
| HD3 (dBFS) | -77.4 | -77.7 | -77.5 | -71.3 | -71.1 | -83.4 | -83.1 |
| hold error (mV) | 0.37 | 0.37 | 0.46 | 0.28 | 0.81 | 0.52 | 0.57 |

At ff, 85 C the grid hid 0.016 of the peak, so the first round's 1.021 there was low. The second round's cell changes without its clock_gen changes gave the same oxide figures within 0.001 and a hold error of 0.92 mV at ss, 85 C (build/runs/sw_h4), so they are held back too. At the ff_hot_low crossing the kept design gives 1.036 and HD3 -79.3 dBFS (`signoff sim benches/crossings.toml sample_switch --corner ff_hot_low -j 2 --out build/runs/sw_base2_cross`).

## Status

Open. sampling_oxide is missed at every corner. With the design as it stands the bench now reads 1.037 at tt, 1.042 at ss and 1.037 at ff on the simulator's time points, against 1.068 as first built. The phase nets of clock_gen set that figure (phase_ratio 1.032 to 1.058). The best figure reached is 1.014 at tt, 1.019 at ss and 1.014 at ff with the second round (sw_h3), which is held back because it turns model_fine_agreement at ff from 0.37 to 0.75 LSB. Landing it needs the converter's hold-edge timing with the neutralized phases traced and either matched in the model's decks or removed from the transistor codes. Beyond that, about ten nodes of the cell and the phase nets each pass a rail by 1 to 2 % for tens of picoseconds, mostly at track start, and every change that lowered one of them in the tables above raised another. The neutralizers also move sampleb inside clock_gen to 1.05 to 1.08 of vdda, a node the bench does not count.

## Drawn switch with ideal phases

Since the model's decks now take their phases from clock_gen, the hold-edge timing no longer stands between the second round and the model. We asked first whether the phase nets alone set the figure, on the drawn switch (extracted with capacitance only, 11 um boost capacitor). In a scratch copy of the sample switch bench, clock_gen was replaced by ideal phases through 50 ohm: on and onb with 80 ps edges 50 ps after sample, charge falling with sample and rising 0.3 ns after on falls (`signoff sim` of that copy at tt, ss and ff with both temperature ends, 2026-12-25). The oxide figure read 1.053 at tt, 1.051 at ss and 1.052 at ff, against 1.026, 1.037 and 1.028 with clock_gen on the same drawn cell, while phase_ratio fell to 1.004 to 1.005. The excess is therefore the cell's own response to a fast rail-to-rail edge, and a cleaner clock_gen alone cannot bring it under vdda. HD3 at ss was -70.9 and -70.6 dBFS at -40 C and 85 C, as with clock_gen.
