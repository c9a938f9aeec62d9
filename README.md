# newsar

newsar is a 10-bit, 8 MS/s fully differential SAR ADC on SKY130 for the I or Q baseband of a low-IF receiver. It samples the input on the top plates of two split capacitor arrays, converts by set-and-down switching in eleven comparisons, and at power-up measures its own capacitor weights and comparator offset, so that every code after that is corrected digitally. The analog blocks are hand-written SPICE on the sky130_fd_pr devices. The SAR controller is SystemVerilog for sky130_fd_sc_hd and runs inside ngspice through d_cosim with Verilator.

```
            +--------+ topp +---------------+    +--------+   +---------+
 vinp --R---| sample |--+---| dac_array (P) |<---| dac    |<--|         |--> code[9:0]
            | switch |  |   +---------------+    | driver |   |   sar   |--> valid
 vinn --R---|+ dummy |--|-+-| dac_array (N) |<---| (vref) |<--| control |--> cal_done
            +--------+  | | +---------------+    +--------+   |   ler   |--> cal_fault
 vcm_gen (cal) ---------+-+                                   |         |
                        | |  +--------+   +-------+           |         |
                        +-+->| preamp |-->| latch |---------->|         |
                             +--------+   +-------+           +---------+
 bias ---------------------------^  ^ trim[5:0] <----------------- |
 clk --R--> clock_gen --(sampling phases, latch clock, controller clock)
 vref --R+L--> ref_decap (cap_mim_m3_1) --> drivers, sub-node reset, vcm_gen
```

Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off. The CI run of 2026-12-24 on a clean clone of commit 29c78bf ended `SIGNOFF PASS` for the drawn array (`signoff/dac_array.toml`) and `SIGNOFF OPEN` for the converter (`signoff/newsar.toml`): 22 of its 25 rows are met, and the model DNL, the oxide voltage of the input gates and the preamp gain are not. Those three stand in `signoff/pending`, each with three recorded attempts, its best figure and the analysis of why this design does not reach it, set out under Open rows below. The converter is not signed off.

## Results

Every figure below comes from that CI run (`make test` through `.ci/run`, 8 cores). The capacitor arrays are drawn (`layout/dac_array.py`) and every converter, bridge and model figure uses the extracted array; the other analog blocks are schematic, with estimated wires outside the array. Noise figures are estimates from .noise. `doc/datasheet.md`, generated from the same run, lists every row with its least, typical and greatest value and its plots.

![Drawn capacitor array](doc/dac_array.png)

| Row | Limit | Result | Corners | Source | Status |
|---|---|---|---|---|---|
| DC error after calibration, 4 inputs | 2 LSB | 0.27 (tt), 0.31 (ss), 0.72 (ff) LSB | tt, ss, ff | transistors, extracted arrays | met |
| DC error, five mismatch samples | 2 LSB | 0.58 to 1.21 LSB | tt | transistors, extracted arrays | met |
| DC error at 10 MS/s (stretch) | 2 LSB | 0.27 LSB | tt | transistors, extracted arrays | met |
| Gain error (reported) | none | +3.4 % (tt), +2.8 % (ss), +4.0 % (ff) | tt, ss, ff | transistors, extracted arrays | reported |
| Codes of -0.95 V and +0.95 V | 1 and 1022 | 9 and 1015 (tt), 12 and 1012 (ss), 6 and 1018 (ff) | tt, ss, ff | transistors, extracted arrays | met |
| Analog and reference power at 8 MS/s | 1.2 mW | 0.123 mW | tt | transistors, extracted arrays | met |
| Comparator common mode, last decision | 0.4 V | 0.414 (tt), 0.412 (ss), 0.417 (ff) V | tt, ss, ff | transistors, extracted arrays | met |
| Sub node minimum | 0.05 V | 0.22 (tt), 0.40 (ss), 0.34 (ff) V | tt, ss, ff | transistors, extracted arrays | met |
| Model agreement with the transistor codes | 1 LSB | 1 (tt), 0 (ss), 1 (ff) | tt, ss, ff | model and transistors, extracted arrays | met |
| Model DNL after calibration | 0.7 LSB | 0.40 to 0.48 (tt), 0.46 to 0.82 (ss), 0.40 to 0.60 (ff) | tt, ss, ff, 4 samples | model, extracted arrays | **missed**, pending |
| Model DNL before calibration (reported) | none | 0.81 to 0.99 LSB | tt, ss, ff, 4 samples | model, extracted arrays | reported |
| Model missing codes | 0 | 0 | tt, ss, ff, 4 samples | model, extracted arrays | met |
| Model SNDR, -0.5 dBFS near 4 MHz (stretch 57 dB) | 55 dB | 59.2 to 59.5 (tt), 59.3 to 59.6 (ss), 58.4 to 58.8 (ff) | tt, ss, ff, 4 samples | model, extracted arrays | met |
| Sub-DAC weight through the bridge | 1.0 Cu | 1.015 (tt), 1.023 (ss), 1.007 (ff) | tt, ss, ff | extracted array, schematic reset | met |
| C4, C5, C6 against their share of C7 | 0.1 fF | -0.044, -0.033, -0.006 fF | tt, ss, ff | extracted array | met |
| Array area (reported) | none | 4981.8 um² per side | | drawn array | reported |
| DRC, LVS of the array | clean | clean | | drawn array | met |
| Comparator, 1 mV resolves while common mode falls | 4 ns | 2.83 ns (-40 C), 1.77 ns (85 C) | ss | schematic | met |
| Comparator input noise | 0.6 mV | 0.22 (ss) to 0.38 (ff) mV; 0.14 to 0.25 mV in measurement frames | tt, ss, ff | schematic, .noise estimate | met |
| Preamp gain, 0.4 to 0.9 V common mode | 6 | 7.12 and 5.69 (tt, -40 and 85 C), 7.84 and 6.64 (ss), 6.33 and 4.48 (ff) | tt, ss, ff | schematic | **missed**, pending |
| Bias start-up, tail current 1 us after the ramp | 0.95 | 1.00 | tt, ss, ff | schematic | met |
| Sampling HD3, 4 MHz | -63 dBFS | -72.4 (-40 C), -72.0 (85 C) | ss | schematic | met |
| Largest gate-oxide voltage over vdda | 1.0 | 1.051 (tt), 1.068 (ss), 1.060 (ff) | tt, ss, ff | schematic | **missed**, pending |
| Logic bench: first corrected code | 160 cycles | 154 | | RTL | met |
| Logic bench failures | 0 | 0 of 14 cases | | RTL | met |
| Reset test, unknown outputs | 0 | 0 | | RTL, Icarus | met |
| Controller setup and hold slack, 5 % derate | 0 ns | setup 0.684, hold 0.161 ns | slow, fast | routed on sky130hd | met |
| Controller routing violations | 0 | 0 | | routed on sky130hd | met |
| Controller area and power (reported) | none | 30588 um², 6.45 mW at 104 MHz, a vectorless estimate | tt | routed on sky130hd | reported |

The planted faults (`tests/faults/`) are all caught in that run: a removed start-up device of the bias, a narrow input gate that moves the model's SNDR below 55 dB, a mistyped bridge plate in the drawn array and a swapped trim sign in the controller. The design failures met so far are described in `doc/notes/`, and the block benches at the corner crossings beyond the sign-off corners are in `doc/notes/corner-crossings.md`.

## Open rows

Each row of `signoff/pending` is printed by CI. Each carries three recorded attempts, its best figure and the analysis of why this design does not reach it; they stand as unmet.

- **Model DNL after calibration** (`newsar:spec:model_dnl`), 0.821 LSB at ss sample 2 against 0.7. The code sums of this controller leave 0.33 to 0.47 LSB on exactly stored weights, and the sub unit, from two sub-DAC frames, scatters with a standard deviation of about 1.1 % at ss and 1.8 % at ff from the frames' grid, kT/C and comparator noise, so the row is met or missed by the draw of the noise. Quiet capacitors of 16 um cut the noise to 0.73 times but slow the comparator past 4 ns at ss, 11 um gives only 0.85 times, and a repeated final decision in the measurement frames (tried in the model's copy of the controller) leaves the sub unit's error as it was. Averaging more frames needs about 44 cycles that the 160-cycle start-up does not have. See the note on the thin margin of the model DNL.
- **Oxide voltage of the input gates** (`newsar:spec:sampling_oxide`), 1.068 of vdda at ss for tens of picoseconds at the phase edges. Three attempts (3 and 8 um capacitors from the boost capacitor's bottom to ground, a smaller kick capacitor) gave 1.054, 1.062 and 1.063 at ff against 1.060 there. The excess comes from the bootstrap's own sequence at the track and hold edges, and clearing it needs a new start path or clamp in the boosted gate. See the note on oxide voltage above vdda.
- **Preamp gain** (`newsar:spec:preamp_gain`), 4.48 at ff and 85 C against 6. Three attempts on the bleed devices reached 5.33, 5.81 (with eight times the output load) and 5.55. What is left is the output conductance of the pair at its fixed length of 0.35 um, and the next step is a cascode with a bias that follows the input common mode. The comparator and converter rows are met with the gain as it is. See the note on preamp gain.
- **Sampling HD3 at the ff, 85 C, 1.62 V crossing** (`crossing_sampling_hd3`), -60.2 dBFS against -63, from leakage of the refill device over the bench's 750 ns of tracking; the converter tracks for 19 ns and refills at every hold. A standard-vt refill device gives -78.8 dBFS but raises the oxide ratio at ss to 1.073, above the 1.068 of the open oxide row, so it is not kept. See the note on boost charge leakage.

## Setting up

The project needs the tools of the `chip` machine image: ngspice 45 with XSPICE and d_cosim, the sky130A PDK under `$PDK_ROOT`, OpenROAD with its flow scripts under `$FLOW_HOME`, and `signoff`, the sign-off command installed on that image. `.ci/run` installs what Debian provides where the image lacks it (make, g++, Icarus Verilog, Verilator, Yosys), then pytest, NumPy and matplotlib from PyPI, and stops with a message for the rest. Then it runs the test command:

```
make test
```

`make test` is what CI runs: the pytest cases of the measurement code, the spectrum code, the model and the datasheet generator, the pending list, `signoff run` on every configuration in `signoff/`, and the datasheet of that run written under `build/datasheet`. On a clean clone of commit 29c78bf it took 24 min 30 s on 8 cores on 2026-12-24 (27 min 14 s for commit 7b91e62, whose figures were the same) and ended with `SIGNOFF OPEN`, every failing item being on the pending list.

## Commands

| Command | What it does |
|---|---|
| `make typ` | whole converter on transistors at the typical corner: calibrate, then convert the DC set, nominal and five mismatch samples |
| `make corners` | the same at tt, ss and ff, each with its five fixed-seed mismatch samples |
| `make model CORNER=ss` | block simulations at one corner, then the model with its four mismatch samples: DNL before and after calibration, INL, missing codes, SNDR; it exits non-zero while a row is missed, as model_dnl is at ss |
| `make model-sweep` | worst DNL of the model against the sub-DAC weight from 1.00 to 1.10 Cu, stored exactly and after calibration with 20 noise seeds, on nominal capacitors or on the block results of a model run (`SWEEP_RUN=folder`) |
| `make model-seeds` | the model's calibration repeated with 20 noise seeds on each corner and mismatch sample of a finished model run (`MODEL_RUN`, default `build/runs/model`); it exits non-zero while the worst DNL is above 0.6 LSB |
| `make model CORNER=ss MODEL_WITHOUT="ktc comparator_noise"` | the same with some of the model's effects at their ideal values (see the note on model effects) |
| `make array` | draws the capacitor array (`layout/dac_array.py`) and runs `signoff run signoff/dac_array.toml`: DRC, LVS, extraction and the extracted-array benches |
| `make array-figure` | redraws `doc/dac_array.png` from the GDS |
| `make datasheet` | writes `doc/datasheet.md` and its plots from the last sign-off run in `build/signoff`, running `make signoff` first when there is none |
| `make crossings` | each block bench once at the five corner crossings of `benches/crossings.toml`, outside CI |
| `make flow` | the controller through the stock OpenROAD flow on sky130hd, with its area and power at the typical corner |
| `make cosim` | builds the controller into `build/cosim/newsar_cosim.so` for d_cosim |
| `make logic-bench` | Verilator bench of the controller around a behavioural array and comparator |
| `make logic-reset` | Icarus reset test of the controller |
| `make test` | everything that CI runs |

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file, and `newsar_core.spice`, which joins them with the estimated wire loads outside the array |
| `layout/` | the klayout.db script that draws the capacitor array, and its figure script |
| `benches/` | ngspice decks, one for each bench |
| `rtl/` | the controller and its d_cosim wrapper |
| `tb/` | logic bench and reset test |
| `newsar/` | the converter bench, the measurement code, the model and the datasheet generator (Python) |
| `flow/` | the controller's flow configuration and constraints |
| `tests/` | pytest cases, planted faults (`tests/faults/`) and project-written inputs (`tests/cases/`) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | the generated datasheet and its plots, design review, design notes and failure notes |
