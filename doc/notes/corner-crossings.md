# Corner crossings

The sign-off corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, high resistors and capacitors) and ff (1.98 V, 85 C, low resistors and capacitors). The specification's ranges allow other crossings, so each block's shortest bench ran once at five of them, outside CI, through `benches/crossings.toml` (`make crossings` runs them all):

| Crossing | Transistors | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot_low | ss | 1.62 V | 85 C | high |
| ff_hot_low | ff | 1.62 V | 85 C | low |
| ff_cold_high | ff | 1.98 V | -40 C | low |
| ss_passives_low | ss | 1.62 V | -40 C | low |
| ff_passives_high | ff | 1.98 V | 85 C | high |

Runs of 2026-12-24, `signoff sim benches/crossings.toml BENCH --corner CROSSING`. The comparator and noise runs were made with the final cells (quiet capacitors of 8 um, calibration gate of 8 um), and the preamp and bridge runs earlier the same day, with cells that those benches do not see changed since. The start-up row was run again after the wider sense device of the bias (see below).

| Figure (limit) | ss_hot_low | ff_hot_low | ff_cold_high | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| comparator resolve, both preamp settings (4 ns) | 1.86 ns | 0.75 ns | 0.52 ns | 2.42 ns | 0.67 ns |
| comparator wrong or late decisions (0) | 0 | 0 | 0 | 0 | 0 |
| comparator noise in conversion (0.6 mV) | 0.289 mV | 0.415 mV | 0.254 mV | 0.226 mV | 0.368 mV |
| comparator noise in measurement frames | 0.187 mV | 0.275 mV | 0.179 mV | 0.158 mV | 0.229 mV |
| preamp gain, 0.4 to 0.9 V (6) | 6.64 | **3.70** | 6.26 | 7.84 | **4.55** |
| preamp trim range (30 mV) | 35.8 mV | 45.6 mV | 37.2 mV | 31.7 mV | 43.5 mV |
| bias start-up, 1 us after the ramp (0.95) | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 |
| sub-DAC through the bridge, 3 fF added (1.0 Cu) | 1.023 | 1.007 | 1.007 | 1.007 | 1.023 |
| sampling HD3, 4 MHz (-63 dBFS) | -71.1 | -79.3 | -83.4 | -73.7 | -80.9 |
| sampled differential error | 0.81 mV | 0.63 mV | 0.52 mV | 0.32 mV | 0.45 mV |
| largest oxide voltage over vdda (1.0) | **1.040** | **1.036** | **1.032** | **1.041** | **1.037** |

Figures in bold miss their limit. The bridge figure depends only on the capacitor corner, so three crossings share one value. The sample switch figures are from the present cell, with the oxide read on the simulator's time points (`signoff sim benches/crossings.toml sample_switch --corner ff_hot_low -j 2 --out build/runs/sw_base2_cross` and the same at the other four crossings into build/runs/sw_base2_cross4, 2026-12-24).

## What misses, and where it stands

- Preamp gain at ff and 85 C: 3.70 at 1.62 V and 4.55 with high passives, against 4.48 at the ff sign-off corner. It is the same cause as the pending preamp_gain row (the pair's output conductance at 0.35 um), and stays with that row in signoff/pending.
- Bias start-up at ff, 85 C with high resistors and capacitors was at 0.895 of its settled value 1 us after a 1 us ramp. It is mended, and the note on the bias sense device gives the cause and the fix.
- Sampling HD3 at ff, 85 C and 1.62 V was -60.2 dBFS with the first cell, from leakage of the boost capacitor's refill device during the bench's long tracking. With the standard-vt refill device it is -79.3 dBFS and met (see the note on boost charge leakage).
- Oxide voltage: 3.2 to 4.1 % above vdda at every crossing, for tens of picoseconds at the phase edges, as at the sign-off corners (row sampling_oxide, pending; see the note on oxide voltage above vdda). It was 5 to 8 % with the cell as first built.
- The comparator and preamp rows above were run again after the trim units grew to 1 um by 14 um (`signoff sim benches/crossings.toml comparator --corner ss_hot_low,ff_hot_low,ff_cold_high,ss_passives_low,ff_passives_high --samples 0 -j 2` and the same for preamp, 2026-12-24, commit 1d0570c). The trim range now holds the plan's +/-30 mV at every crossing; before, it was 21.1 mV at ss_passives_low (note on the preamp trim range). The noise rows were not run again after that change.
- The calibration gate's load figure at 85 C (65 fF, and 123 fF at ff_hot_low) is mostly the forward current of its pfet's drain junction at the top of the bench's ramp; see the note on calibration gate settling.
