# Comparator noise in calibration frames

## Failure

With the quarter-unit last step and the bridge at about 1.015 Cu, the calibrated DNL on the extracted array still missed 0.7 LSB on some mismatch samples: 0.47 to 0.88 LSB at ss and 0.42 to 0.82 LSB at ff (model, four samples each). Every stored weight comes from single-shot frames, so the comparator noise of those frames (0.22 mV at ss, 0.38 mV at ff) lands in the weights. Rerunning one ff sample with the calibration noise scaled in the model showed the cause: eight seeds gave 0.42 to 0.95 LSB with the full noise, at most 0.52 LSB with half of it, and 0.45 LSB without it.

## Cause

The preamp's output pole sets its noise bandwidth, and the input-referred noise goes as 1/sqrt(gain x output capacitance). More tail current alone does not help: a scratch run with twice the tail units and 56 fF on each output gave 0.371 mV against 0.384 mV at ff.

## Fix

A capacitor joins each preamp output through a ground-side nfet while quiet is high. The bias, the loads and the trim legs are untouched, and no current is spent. quiet is a controller output, high only in the measurement frames (sub-DAC, C3, C2 and C1). The comparator bench runs its decision sequence in both settings and judges the slower one, and comparator_noise prints both noises.

| quiet capacitor | noise in calibration, ss / ff | resolve at ss, -40 C (limit 4 ns) |
|---|---|---|
| none (conversion) | 0.217 / 0.376 mV | 2.51 ns |
| 8 um square (kept) | 0.143 / 0.251 mV | 2.83 ns |
| 10 um square | 0.130 / 0.224 mV | 3.06 ns |
| 11.5 um square | 0.122 / 0.208 mV | 3.47 ns |
| 14 um square | 0.113 / 0.187 mV | four decisions wrong or late: the stage's time constant at ss, -40 C grows to about 7 ns, so a +1 mV step after -1 mV has not crossed within the phase |

Runs: `signoff sim signoff/newsar.toml comparator_noise` and `comparator` at ss and ff, 2026-12-24, one per size.

## A second failure on the way

The first version drove quiet from cal_en, so the trim search and the offset frames ran quiet too, with 11.5 um capacitors. The comparator bench passed, but the whole converter at ss failed on its mismatch samples (`signoff sim signoff/newsar.toml converter --corner ss`, 2026-12-24): one sample trimmed to code 15 and kept 8 LSB of offset, and the model missed the transistor codes by 6 to 15 LSB. A slower preamp output develops less of each decision before the latch fires, so the latch's own offset weighs more in the quiet setting than in conversion: an offset trimmed or measured quiet is wrong for conversions. Measurement frames take the difference of a P and an N result, which cancels a constant offset, so only they run quiet now, and the capacitor is 8 um. With that, the same ss run gave DC errors of 0.30 to 1.17 LSB, the model within 1 LSB on four of five samples, and no wrong trim.

## Result

`signoff sim -j 2 signoff/newsar.toml model --samples 4` on 2026-12-24 with the 8 um capacitor in measurement frames: calibrated DNL of 0.408 to 0.507 LSB at tt, 0.448 to 0.485 LSB at ss and 0.435 to 0.605 LSB at ff, no missing codes, SNDR of 58.5 to 59.5 dB.

## Later

The trim search was moved into the quiet setting too, with the offset frames left in the conversion setting, to mend a cal_fault at ss with mismatch (note on calibration gate settling). A trim found quiet only shifts the analog offset, and the offset frames still measure, in the conversion setting, what conversions see.
