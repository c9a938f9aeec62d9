# Boost charge lost through the refill device when hot

## Failure

At the ff_hot_low crossing (ff, 1.62 V, 85 C) the sample switch bench gives a sampling HD3 of -60.2 dBFS against -63 dBFS, with the on-resistance of the boosted gate rising to 2.1 kohm over the input range. The ff sign-off corner (1.98 V, 85 C) gives -71.0 dBFS. The row is judged at ss, where it is met.

## Cause

The bench tracks the tone and the on-resistance ramps for about 750 ns without a hold. Over that time the gate-source voltage of the boosted device falls from 1.26 V to 0.79 V. The refill device is a pfet_01v8_lvt at zero gate-source voltage with the boost node up to 0.5 V above vdda on its source, and at 85 C its leakage drains the boost capacitor into vdda. In the converter the input is tracked for two cycles (19 ns) and the capacitor is refilled at every hold, so the converter loses far less drive than the bench shows.

## Attempts

Each was run on 2026-12-24 with the sample switch bench at the crossing (`signoff sim benches/crossings.toml sample_switch --corner ff_hot_low`) and at the sign-off corners.

| Change | HD3 at ff_hot_low | HD3 at ff | Largest oxide ratio |
|---|---|---|---|
| none | -60.2 dBFS | -71.0 dBFS | 1.068 (ss) |
| boost capacitor 11 x 11 um | -64.8 dBFS | not run | 1.098 (ss, 85 C) |
| refill device pfet_01v8, 1 um by 0.15 um | -79.9 dBFS | -83.5 dBFS | 1.084 (ss, 85 C) |
| refill device pfet_01v8, 2 um by 0.15 um | -78.8 dBFS | -83.2 dBFS | 1.073 (ss, 85 C) |

The 2 um device was taken into the design and run in CI on a clean clone of commit a779bf4 (2026-12-24). The sampling rows held, but the model's DNL after calibration reached 0.720 LSB at ff sample 2 against 0.7. A device of another kind changes the order in which ngspice draws the mismatch of every later instance, so each mismatch sample of the model saw new capacitors and a new comparator, and this new draw showed how thin the DNL margin is (see the note on the thin margin of the model DNL). The refill device went back to the lvt pfet.

## Fix

The refill device is now the standard-vt pfet_01v8 at 1/0.15 um, together with the new bootstrap sequence of the note on oxide voltage above vdda. That sequence takes the boost node's overshoot at the track edge out of the oxide figure, so the standard-vt device no longer raises it.

| Run (2026-12-24) | HD3 at ff_hot_low | HD3 at ss, -40 / 85 C | oxide_ratio at ss |
|---|---|---|---|
| `signoff sim benches/crossings.toml sample_switch --corner ff_hot_low -j 2 --out build/runs/sw_a1_cross` | -79.3 dBFS | | 1.036 at the crossing |
| `signoff sim signoff/newsar.toml sample_switch --corner tt,ss,ff --samples 0 -j 2 --out build/runs/sw_a1` | | -71.3 / -71.1 dBFS | 1.040 |
| `signoff sim benches/crossings.toml sample_switch --corner ff_hot_low -j 2 --out build/runs/sw_h3_cross`, with the phase neutralizers in clock_gen (held back) | -79.1 dBFS | | 1.015 at the crossing |
| `signoff sim signoff/newsar.toml sample_switch --corner tt,ss,ff --samples 0 -j 2 --out build/runs/sw_h3`, the same (held back) | | -70.8 / -70.8 dBFS | 1.019 |
| `signoff sim benches/crossings.toml sample_switch --corner ff_hot_low -j 2 --out build/runs/sw_base2_cross`, bench reading peaks on the simulator's time points | -79.3 dBFS | | 1.036 at the crossing |
| `signoff sim signoff/newsar.toml sample_switch --corner tt,ss,ff --samples 0 -j 2 --out build/runs/sw_base2`, the same | | -71.3 / -71.1 dBFS | 1.042 |

## Status

Met at the crossing (-79.3 dBFS against -63 dBFS), with sampling_hd3 met at ss at both temperature ends (-71.3 and -71.1 dBFS). The cell now holds more devices than the one that moved the model's mismatch draws, so every mismatch sample of the model draws anew, and the model rows have to be read again in the next whole run.
