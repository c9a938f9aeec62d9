# Boost charge lost through the refill device when hot

## Failure

At the ff_hot_low crossing (ff, 1.62 V, 85 C) the sample switch bench gave a sampling HD3 of -60.2 dBFS against -63 dBFS, with the on-resistance of the boosted gate rising to 2.1 kohm over the input range. The ff sign-off corner (1.98 V, 85 C) gave -71.0 dBFS.

## Cause

The bench tracks the tone and the on-resistance ramps for about 750 ns without a hold. Over that time the gate-source voltage of the boosted device fell from 1.26 V to 0.79 V. The refill device was a pfet_01v8_lvt at zero gate-source voltage with the boost node up to 0.5 V above vdda on its source, and at 85 C its leakage drained the boost capacitor into vdda.

## Fix

The refill device is a standard-vt pfet_01v8 of 2 um by 0.15 um. Its leakage is small enough that the gate drive holds over the whole tracked tone, and it still refills the capacitor in one hold cycle at ss. Runs of 2026-12-24 (`signoff sim signoff/newsar.toml sample_switch --corner C` and the crossings of `benches/crossings.toml`):

| Corner | HD3 before | HD3 after | Oxide ratio after |
|---|---|---|---|
| tt | -78.0 dBFS | -78.0 dBFS | 1.040 |
| ss (-40 C, 85 C) | -72.4, -72.0 dBFS | -72.3, -72.0 dBFS | 1.073 |
| ff | -71.0 dBFS | -83.2 dBFS | 1.044 |
| ff_hot_low | -60.2 dBFS | -78.8 dBFS | 1.045 |

The hold error at ss stayed at 0.31 mV (-40 C) and 0.67 mV (85 C). A 1 um device of the same kind gave nearly the same HD3 but raised the oxide ratio at ss to 1.084.
