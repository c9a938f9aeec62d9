# Calibration gate settling at the slow corner

## Failure

With the one-cycle precharge of calibration frames, the whole converter at ss (1.62 V, -40 C) on the extracted array raised cal_fault in its nominal run and in its mismatch samples, and one mismatch sample converted 18 LSB off (`signoff sim -j 4 signoff/newsar.toml converter --corner ss`, 2026-12-24). The quiet capacitors of the preamp were not the cause: the same run with quiet tied low raised cal_fault too.

## Cause

Reading the top plates in the sub-DAC frame showed the sampled difference at -2.7 mV when the calibration gates opened, where it should be zero because both sides sample vcm. After that, C7 on P weighed 12.6 mV against a sub-DAC that reaches about 11.7 mV, so every decision of the frame fell the same way.

Each calibration frame starts by restoring the previous frame's bottom plates and sub nodes while the calibration gates pull both top plates to vcm, within one cycle. At ss and -40 C the 4 um gate sits near threshold at 0.9 V (its nfet with 0.9 V of body bias, its pfet at 0.35 um length), so it settles with a time constant of about 12 ns against a 9.6 ns cycle. At the start of the ten calibration frames the differences were -1.9 to +2.1 mV, and the common mode was still 5 to 16 mV above vcm.

## Fix

Three changes, each checked with the whole converter at ss in scratch copies (`signoff sim signoff/newsar.toml converter --corner ss`, 2026-12-24):

- The calibration gate is 8 um wide (4 um before), with its phase drivers in clock_gen twice as wide to keep their edges. Wider gates add to Cp: 3.35 Cu at ff with 8 um against 2.64 Cu with 4 um, and 4.05 Cu with 12 um, beyond the 3.5 Cu that the code range allows.
- The gate's pfet sits in a well on vcm instead of vdda, which removes about 0.7 V of body bias at ss and makes it the stronger device. With both changes the start differences at ss fell to at most 1.5 mV, about half of those with the 8 um gate alone. The dummy's well stays on vdda, because a well on vcm there added 0.3 Cu of junction. Cp is 3.43 Cu at ff.
- The offset frames and the sub-DAC frames keep two cycles of precharge. They follow the frames whose top plates end lowest, and their start errors bias the stored offset and eat the sub-DAC frame's range. The first code comes at 154 cycles.

The pfet's well on vcm has a cost: a top plate more than about 0.4 V above vcm forward-biases the pfet's drain junction, which at 85 C passes tens of nanoamperes (the sample switch bench's load figure for the calibration gate reads about 65 fF at 85 C against 34 fF at 27 C, because its current is mostly this junction). The top plate sits that high only from the hold to the first decisions; the bench's held error at ss and 85 C is 0.67 mV with this gate, against 0.59 mV with the 4 um gate on vdda.

## Left open

The start difference is still up to about 1.5 mV after the offset frames' restore steps, and the model does not carry it. At ss one of five mismatch samples still raised cal_fault: the trim search at -40 C left about 2 mV of offset there, and the sub-DAC frame's margin of about 1.5 sub units could not take it with the start error. A gate that settles fully in one cycle would need a boosted drive like the input gate's.

## Trim search in the quiet setting

The 2 mV was not the trim's step (0.9 mV) but the difference between the preamp's two settings: the trim search ran in the conversion setting, and the measurement frames run quiet, where more of the latch's offset reaches a decision (note on comparator noise in calibration frames). The trim search now runs quiet too, so the measurement frames start from the offset that the trim left in their own setting. The offset frames stay in the conversion setting and measure what is left for conversions, which the controller subtracts from every code. The controller's quiet output is high from reset to the end of the trim frame and through the eight measurement frames; no cycle is added.

With that change, `signoff sim -j 6 signoff/newsar.toml converter --corner ss --samples 5` (2026-12-24, scratch copy of commit e2c105b with the change) raised no cal_fault at the nominal run or at any of the five samples, with DC errors of 0.31 to 0.79 LSB, against 0.66 LSB and cal_fault at sample 4 before. At tt the same bench with five samples gave 0.27 LSB nominal and 0.58 to 1.21 LSB over the samples and no cal_fault, with the same end codes (9 and 1015) and DC error as in the CI run of commit 29d6a72.

`make corners` on a clean clone of commit 7b91e62 (2026-12-24), which runs the converter at tt, ss and ff with five mismatch samples at each, raised no cal_fault at any run. The DC errors of the samples were 0.58 to 1.21 LSB at tt, 0.31 to 0.79 LSB at ss and 0.22 to 0.83 LSB at ff. The model's codes with noise off differed from the transistor codes by 1 to 2 LSB on the tt samples, 1 to 3 LSB on the ss samples and 0 to 1 LSB on the ff samples. model_agreement is judged at the three nominal corners, where it was 1, 0 and 1 LSB in the CI run of that commit, because the model's weight simulation draws the mismatch of its own netlist (see below).

With the standard-vt refill device in the sample switch, which was tried and held back (see the note on boost charge leakage), none of the five samples raised cal_fault (`signoff sim signoff/newsar.toml converter --corner ss --samples 5`, 2026-12-24). That device changes the order of the mismatch draws, so those were five other samples, and the run says nothing about the margin. Their trim codes were 24 to 44, the stored offsets -0.92 to +1.09 LSB and the DC errors 0.31 to 0.93 LSB.

In the same run the model's codes, noise off, differed from the transistor codes by 2 LSB at samples 3 and 5 (at most 1 LSB at the nominal ss run). The model's weight simulation draws the mismatch of its own netlist, so at a mismatch sample the two do not see the same devices. The model_agreement row is judged at the three nominal corners.
