# Precharge residue of the calibration frames

Each calibration frame starts by restoring the bottom plates that the previous frame lowered, while the calibration gates pull both top plates to vcm. The frame samples whatever difference is left when the gates open. The offset and sub-DAC frames get two cycles for this and the C3, C2 and C1 frames one. The model now carries that difference as the effect precharge_residue, which is on by default and is taken from a block deck of its own.

## Failure

model_fine_agreement (the model's codes with noise off against the transistor codes on the DC set, both before the final rounding) was 0.575 to 0.584 LSB at ss against 0.5, and 0.098 at tt and 0.147 at ff. At ss the transistors stored C2 0.25 LSB, C1 0.08 to 0.19 LSB and C3 0.09 LSB below the model, and the fine codes at +/-0.95 V carry the sum of those errors.

## Cause

The model started every calibration frame from a top-plate difference of exactly zero. In the converter run at ss (1.62 V, -40 C) on the cells of commit d181ed2, the difference read half a cycle after each fall of sample_cal was not zero:

| Frame | Offset A | Offset B | Sub P | Sub N | C3 P | C3 N | C2 P | C2 N | C1 P | C1 N |
|---|---|---|---|---|---|---|---|---|---|---|
| Transistors (mV) | +0.000 | -0.131 | -0.135 | +0.006 | -0.041 | -0.174 | +0.142 | -0.398 | +0.356 | +0.922 |

At tt and ff every one of them was within 0.002 mV. With these ten values put into the model's frames by hand, the model stored the transistors' weights (C1 238.625, C2 129.766 against 129.781, C3 67.4375 LSB) and the fine difference fell to 0.118 LSB. Two cycles of precharge in the C2 and C1 frames alone (an RTL copy, 158 cycles to the first code) were not enough, because the residues of the earlier frames pass into C2 and C1 through the stored C3 and sub unit (0.599 LSB, see the note on top-plate charge).

We replayed the ten restores in a scratch deck: the front end of the model decks with clock_gen driving the calibration gates from sample_cal, each frame lowering the plates that the model's own calibration ended it with, then restoring them as sample_cal rises. With the bottom plates driven through 50 ohm from the deck, every residue was below 0.001 mV. With the real dac_driver cells and their input buffers, the residues matched the converter run:

| Frame | Offset A | Offset B | Sub P | Sub N | C3 P | C3 N | C2 P | C2 N | C1 P | C1 N |
|---|---|---|---|---|---|---|---|---|---|---|
| 50 ohm drive (mV) | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| dac_driver (mV) | +0.000 | +0.121 | +0.123 | +0.012 | -0.040 | -0.167 | +0.137 | -0.458 | +0.412 | +0.876 |

So the residue is the drivers' restore, whose pfets pull the large plates back to vref slowly at ss and -40 C, seen through gates that settle slowly too. From the sub N frame on, the two agree within 0.06 mV. The offset B and sub P frames agree in size but not in sign: the model's first offset decision put C1 on P, where the transistors put it on N (they decode -0.25 LSB of offset, which the model's offset deck does not give), so those two frames restore mirrored plates. Both scratch runs were made on the ss netlist and header of the converter run above (`ngspice -b precharge.sp` in a scratch folder, 2026-12-25).

## Fix

- A new block deck (model_precharge.sp) holds the front end, clock_gen's calibration gate phase through a buf_2, both dac_driver cells with their buf_4 and buf_2 input buffers as in the core, and clock_gen's own sub-node reset. It includes a frame table that the model writes into the run folder (precharge_frames.spice), because the table depends on the model's decisions.
- The model first calibrates with noise off and no residue, and records for each frame its precharge cycles and the capacitors lowered on each side when it ends. The table replays the frames in order at the controller's clock: each frame's gates open, its plates fall one cycle later and are restored two cycles after that, together with the rise of sample_cal, and the next frame opens after its own one or two cycles of precharge. The top-plate difference is read half a cycle after each opening.
- The model then calibrates again with each frame starting from its residue. The converter bench runs the deck at its own clock (104 or 130 MHz). The deck covers 0.41 us and took 27 s at ss.
- The effect can be switched off (`--without precharge_residue`), which skips the deck. model_details.txt lists the residues as precharge_mv.
- The model bench lists dac_driver and sky130_fd_sc_hd__buf_4 among its cells for this deck.

## Results

| Run | Corner | model_diff_lsb | model_diff_fine_lsb |
|---|---|---|---|
| before, CI run of commit 24488ab | tt, ss, ff | 1, 1, 1 | 0.098, 0.575, 0.147 |
| before, converter run on commit d181ed2 | ss | 1 | 0.584 |
| with the precharge residue | ss | 1 | 0.180 |
| the same | tt | 1 | 0.094 |
| the same | ff | 1 | 0.140 |

Each run is `signoff sim signoff/newsar.toml converter --corner CORNER --samples 0 -j 2` on 2026-12-25, after `make cosim array-gds`, on commit be158e8 with the frame table's start fixed to gates on (the ss run was repeated after that fix and gave the same figures). The deck's residues at ss were those of the dac_driver row above. At tt they were within 0.0013 mV. With the effect off, the model's codes computed again from the block results of the same run folders give 0.584 LSB at ss, 0.094 at tt and 0.140 at ff, so the residue changes nothing at tt and ff.

At ss the model now stores C1 238.531, C2 129.688, C3 67.4375 LSB and a sub unit of 0.69141 LSB, against 238.625, 129.781, 67.4375 and 0.69141 on transistors. The fine codes of the DC set differ by +0.181, -0.067, +0.031 and -0.151 LSB from -0.95 to +0.95 V. C1 and C2 are one step of the frames' final decision (a sub unit over 8, about 0.09 LSB) below the transistors' values, a step that a few tens of microvolts in a residue can move.

The 130 MHz runs of the same bench, which no agreement row judges, gave 0.107 LSB at ss (0.861 with the effect off, computed the same way), 0.099 at tt and 0.796 at ff (0.795 with the effect off). At ff and 130 MHz the transistors store a sub unit of 0.70312 LSB against 0.69141 at 104 MHz, and their codes differ from the model's by up to 2 LSB. The residue at ff is far too small to explain this, so it is left open.

We ran the converter bench again on commit 71d0f82, which has the drawn sample switch in every converter and model run (`signoff sim signoff/newsar.toml converter --corner CORNER --samples 0 -j 2`, 2026-12-25, after `make cosim array-gds switch-gds`):

| Corner | model_diff_lsb | model_diff_fine_lsb | Fine difference with the effect off |
|---|---|---|---|
| ss | 1 | 0.170 | 0.688 |
| tt | 1 | 0.162 | 0.162 |
| ff | 0 | 0.185 | 0.186 |

The last column is computed again from the block results of the same run folders. The 130 MHz run at ss stopped before the model was compared, because no conversion of the -0.95 V input had settled. That check is on the transistor codes alone. At 130 MHz the fine difference was 0.167 LSB at tt and 0.363 at ff.

The model bench at tt on commit 71d0f82 (`signoff sim signoff/newsar.toml model --corner tt --samples 0 -j 2`, 2026-12-25, after `make cosim array-gds switch-gds`) gave a DNL of 0.7023 LSB, 0.6604 before calibration, no missing code, an INL of 1.1584 LSB and an SNDR of 57.981 dB. The same run with MODEL_WITHOUT=precharge_residue gave exactly the same figures and weights, because the residues at tt are below 0.0013 mV. The change against the DNL of 0.6709 LSB and SNDR of 58.106 dB of commit d181ed2 therefore comes from the other changes of that commit, not from this effect. The deck took 27 s of that run.

model_agreement stays at 1 LSB at every corner. The rounded codes still differ by one code where the comparator offset decoded by the transistors (-0.25 LSB at ss, +0.77 at tt, +1.12 at ff) differs from the model's, as the note on top-plate charge explains.
