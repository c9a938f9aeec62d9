# Sample switch distortion at the slow cold corner

## Problem

The first cut sampled through a plain transmission gate of 12 um nfet_01v8_lvt and 12 um pfet_01v8_lvt. At ss, 1.62 V and -40 C both devices sit near threshold around the 0.9 V common mode, so Ron peaks in mid-range and HD3 of the tracked 4 MHz full-scale tone was -34 dBFS (-40.8 dBFS at 85 C) against -63 dBFS. Widening the gate gains only 6 dB per doubling and costs top-plate load that the code range cannot afford.

## Design

We keep the transmission gate and bootstrap the gate of its nfet. The pfet stays in parallel with a plain onb drive, and both devices keep half-width dummies at the same length on the top-plate side.

A 130 fF cap_mim_m3_1 boost capacitor (8 x 8 um) is charged to vdda while the gate is off. During tracking its bottom plate follows the input through xin and its top plate drives the gate, so the nfet sees a gate drive of about 88 % of vdda at every input. The gate reaches the input plus about 1.6 V, and the devices that see it are arranged so that no oxide carries more than vdda in steady state:

- the gate pull-down is a cascode pair, with the upper device at vdda,
- a cascode pfet between the boost node and the gate takes its gate from the capacitor bottom,
- every pfet on the boost node sits in a well tied to that node,
- the control node of the top pfet follows the capacitor bottom while tracking and the boost node while holding.

Three phases drive the gate. on and onb come from clock_gen as before. The new phase charge grounds the capacitor bottom during hold. It falls straight from sample, ahead of on, and rises only after on has fallen through a slow inverter pair (about 0.3 ns after onb), because a capacitor bottom grounded while xin still conducts would pull the input pin toward ground. A 1.5 x 1.5 um MIM from onb to the control node turns the top pfet off the moment the hold starts (see the turn-off note). Inside the cell, onb through two slowed inverters holds the capacitor bottom for about 0.3 ns after on rises, until the upper node has risen, and onb through two more drives the gate pull-down with a slow falling edge (see the note on oxide voltage above vdda).

The nfet dummy keeps a plain onb drive. It cannot match the boosted channel charge, because its channel only forms where the top plate is below vdda minus a threshold. The charge it leaves behind appears as a common-mode shift near -0.3 mV and a gain error of about 0.04 %, both well inside the sampled-error budget, so we did not give the dummy its own boost.

The calibration gate (xcal_p, xcal_n) stays a plain transmission gate, 8/8 um, in its own cell, cal_switch. It only samples vcm at a constant 0.9 V, where Ron does not move with the signal, so its size is set by settling within one cycle at the slow corner (see the note on calibration gate settling).

## Ports

| Cell | Ports in order | Parameters |
|---|---|---|
| sample_switch | in, top, on (high tracks), onb, charge (high charges the boost capacitor), vdda, vss | wn = 2, wp = 1 (um) |
| cal_switch | in, top, on, onb, vdda, vss | wn = 8, wp = 8 (um) |
| clock_gen | clk, sample, sample_cal, latch_en, clk_ctrl, latch_clk, on, onb, charge, con, conb, rstb, vdda, vss | |

## Bench

benches/sample_switch.sp drives both gates from clock_gen with the arrays, drivers, sub-node resets and the calibration gates in place. The boost capacitors start empty. The run is:

1. one calibration sample of vcm for one cycle, with the input gates off, read 4 ns after the calibration gates open,
2. nine DC inputs from -0.95 to +0.95 V, each tracked for two cycles and held for one (the shortest recharge the boost capacitor gets), read 4 ns into the hold against the source values,
3. the full-scale 4 MHz tone through 50 ohm, tracked from 290 ns, with HD3 taken over two whole periods after one period of settling.

Two extra gates on the same phases carry 1 mV each and are ramped in opposite directions for Ron(v) and its even part. Two off gates on ramped nodes give the load on the top plate. The oxide figure is the largest gate-to-source, gate-to-drain or gate-to-well voltage of every device in both input gates over the whole run. The bench takes 25 to 40 s on one thread.

| Figure | Meaning |
|---|---|
| hd3_dbfs | third harmonic of the held difference, tracked tone |
| hold_error_mv | largest held minus input difference over the DC set, signed |
| cm_shift_mv | largest held common mode minus 0.9 V, signed |
| oxide_max_v | largest oxide voltage in the input gates |
| powerup_gate_v | highest input-gate voltage during the first calibration sample |
| powerup_error_mv | held difference after the first calibration sample |
| ron_max_ohm, ron_even_ohm | Ron over 0.4 to 1.4 V and the spread of its even part |
| load_in_ff, load_cal_ff | largest load of one input gate and one calibration gate on a top plate in hold, 0.42 to 1.4 V |
| boost_power_uw | charge drawn by both input gates from their supply per sample, at 8 MS/s |

## Results

From the CI run of 2026-12-24 on a clean clone of commit 16c7e6a (`signoff run signoff/newsar.toml`, bench sample_switch at tt, ss at both temperature ends and ff). Schematic gates, extracted array.

| Figure | tt 27 C | ss -40 C | ss 85 C | ff 85 C |
|---|---|---|---|---|
| HD3 (dBFS) | -78.0 | -72.4 | -72.0 | -71.0 |
| hold error (mV) | 0.38 | 0.31 | 0.67 | 0.55 |
| common-mode shift (mV) | -0.28 | -0.22 | -0.28 | -0.33 |
| largest oxide voltage (V) | 1.89 | 1.73 | 1.75 | 2.10 |
| vdda (V) | 1.80 | 1.62 | 1.62 | 1.98 |
| Ron max (ohm) | 434 | 430 | 649 | 694 |
| Ron even part spread (ohm) | 7 | 33 | 24 | 154 |
| input gate load on a top plate (fF) | 5.9 | 5.6 | 6.1 | 5.7 |
| calibration gate load (fF) | 34.2 | 33.9 | 67.5 | 64.6 |
| boost charge power at 8 MS/s (uW) | 1.2 | 0.8 | 0.9 | 1.7 |
| input gate during the first calibration sample (mV) | 0.9 | 0.8 | 0.8 | 0.8 |

HD3 meets -63 dBFS with 8 to 15 dB of margin at these corners, and the held error stays inside the 1 mV budget. The input gate loads each top plate with about 6 fF. The 8 um calibration gate reads 34 fF at -40 C and 27 C and 65 to 67 fF at 85 C, where most of the figure is the forward current of its pfet's drain junction at the top of the bench's ramp (see the note on calibration gate settling). The first cut's two gates loaded each top plate with more than the 50 fF then allowed for all of Cp. The boost power does not include the three gates added to clock_gen.

In this run the largest oxide voltage exceeded vdda by 0.09 to 0.13 V for a few tens of picoseconds at the phase edges. The bootstrap sequence has changed since, and the oxide note gives the figures of the present cell.

At power-up the first sample is a calibration frame. The input gate stays below 1 mV while the empty boost capacitor charges, and the calibration sample is not disturbed.
