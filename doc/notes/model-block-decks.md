# Block decks of the model

The block simulations that give the behavioural model its parameters are plain ngspice decks under benches/, one deck a block:

| Block | Deck | Writes |
|---|---|---|
| weights | model_weights.sp | weights.dat, the top-plate step of every capacitor and the top-plate capacitance |
| charge | model_charge.sp | charge.dat, each top plate swept by a known current |
| tracking | model_tracking.sp | tracking.dat, the DC holds and the tracked tone |
| offset | model_offset.sp | offset and trim step in the log |
| noise | comparator_noise.sp | noise in the log |
| precharge | model_precharge.sp | precharge.dat, the top plates while the calibration frames are restored and precharged |

The front end that the first three share (both arrays, the input and calibration switches with clock_gen making their gates from sample, the sub-node resets, the preamp with its bias and the latch in reset) is one subcircuit in model_front_end.spice, together with the reset-and-float phases and the bottom-plate step. The precharge deck uses the same front end with sample_cal driven and the sub-node reset taken from clock_gen, and runs after the others, because it replays the frames of the model's own calibration from a table that the model writes beside it (see the note on the precharge residue).

Each deck includes the corner by fixed names, header.spice and netlist.spice, and takes vdd, vddd and vref from the header's parameters. The model fills its run folder before it starts the decks: it links header.spice and netlist.spice to the files that signoff hands the bench (the model bench's own header.spice is used as it is), and copies the decks, the front end and the wire loads beside them. The noise block runs the comparator_noise bench with the two includes after its title line, as signoff runs it. Any block can then be run again by hand in that folder, for example `ngspice -b model_tracking.sp`.

The instants at which the readers take the top plates (step starts, sweep segments, hold starts) are constants in the model's extraction code and are written out in the decks. The tests of the model decks check that the two agree, so a deck edited alone fails them.

## Check against the decks built in Python

We ran the model bench at tt before and after the move, on the same layout (`make cosim array-gds` first), on 2026-12-25:

    signoff sim signoff/newsar.toml model --corner tt --samples 0 -j 2 --out build/runs/model_before
    signoff sim signoff/newsar.toml model --corner tt --samples 0 -j 2 --out build/runs/model_after

| Figure | Before | After |
|---|---|---|
| dnl_lsb | 0.6699 | 0.6699 |
| dnl_raw_lsb | 0.6569 | 0.6569 |
| missing_codes | 0 | 0 |
| inl_lsb | 1.1457 | 1.1457 |
| sndr_db | 58.131 | 58.131 |

Every line of model_details.txt agrees but the run time. The weights.dat of the two runs differ by 10 pV at most, and the charge.dat by 2 nV, from the subcircuit's node order.

A first version drove the n input of the tracking deck from a controlled source, the negative of the p input, in place of its own PWL table. Its tracking.dat moved by up to 30 uV around the track edges, and inl_lsb read 1.1454. With the PWL table back, tracking.dat equals that of the Python decks sample for sample, which gave the figures above.
