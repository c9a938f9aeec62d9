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

Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off. The release run of 2026-12-25, ending 01:25 UTC (`signoff run --release` on each configuration, on commit 24488ab), ended `SIGNOFF PASS` for the drawn array (`signoff/dac_array.toml`) and `SIGNOFF FAIL` for the converter (`signoff/newsar.toml`), because a release allows no open row. The CI run of the same commit ended `SIGNOFF OPEN` for the converter, with every failing row on the pending list. Of the converter's 28 rows, 23 are met, and the model DNL, the model's fine agreement at ss, the oxide voltage of the input gates, the preamp gain and the preamp's load margin are not. Those five stand in `signoff/pending` with their best figures, their recorded attempts and the analysis of why they are missed, set out under Open rows below, together with one test case of the model. The converter is not signed off, and its release waits for the lock's owner to judge the open rows.

## Results

Every figure below comes from that release run, and the CI run of the same commit on a clean clone gave the same figures. The capacitor arrays are drawn (`layout/dac_array.py`) and every converter, bridge and model figure uses the extracted array; the other analog blocks are schematic, with estimated wires outside the array. Noise figures are estimates from .noise. `doc/datasheet.md`, generated from the release run, lists every row with its least, typical and greatest value and its plots.

![Drawn capacitor array](doc/dac_array.png)

| Row | Limit | Result | Corners | Source | Status |
|---|---|---|---|---|---|
| DC error after calibration, 4 inputs | 2 LSB | 0.27 (tt), 0.52 (ss), 0.42 (ff) LSB | tt, ss, ff | transistors, extracted arrays | met |
| DC error, five mismatch samples | 2 LSB | 0.66 to 1.06 LSB | tt | transistors, extracted arrays | met |
| DC error at 10 MS/s (stretch) | 2 LSB | 0.53 LSB | tt | transistors, extracted arrays | met |
| Gain error (reported) | none | +3.4 % (tt), +2.9 % (ss), +4.2 % (ff) | tt, ss, ff | transistors, extracted arrays | reported |
| Codes of -0.95 V and +0.95 V | 1 and 1022 | 9 and 1015 (tt), 12 and 1013 (ss), 5 and 1019 (ff) | tt, ss, ff | transistors, extracted arrays | met |
| Analog and reference power at 8 MS/s | 1.2 mW | 0.126 mW | tt | transistors, extracted arrays | met |
| Comparator common mode, last decision | 0.4 V | 0.414 (tt), 0.412 (ss), 0.417 (ff) V | tt, ss, ff | transistors, extracted arrays | met |
| Sub node minimum | 0.05 V | 0.33 (tt), 0.39 (ss), 0.46 (ff) V | tt, ss, ff | transistors, extracted arrays | met |
| Model agreement with the transistor codes | 1 LSB | 1 (tt), 1 (ss), 1 (ff) | tt, ss, ff | model and transistors, extracted arrays | met |
| Model agreement before the final rounding | 0.5 LSB | 0.10 (tt), 0.58 (ss), 0.15 (ff) | tt, ss, ff | model and transistors, extracted arrays | **missed at ss**, pending |
| Model DNL after calibration | 0.7 LSB | 0.50 to 0.71 (tt), 0.45 to 0.53 (ss), 0.48 to 0.69 (ff) | tt, ss, ff, 4 samples | model, extracted arrays | **missed**, pending |
| Model DNL before calibration (reported) | none | 0.63 to 0.93 LSB | tt, ss, ff, 4 samples | model, extracted arrays | reported |
| Model missing codes | 0 | 0 | tt, ss, ff, 4 samples | model, extracted arrays | met |
| Model SNDR, -0.5 dBFS near 4 MHz (stretch 57 dB) | 55 dB | 57.5 to 58.6 (tt), 58.9 to 59.3 (ss), 57.2 to 58.2 (ff) | tt, ss, ff, 4 samples | model, extracted arrays | met, stretch met |
| Sub-DAC weight through the bridge | 1.0 Cu | 1.069 (tt), 1.077 (ss), 1.061 (ff) | tt, ss, ff | extracted array, schematic reset | met |
| C4, C5, C6 against their share of C7 | 0.1 fF | -0.044, -0.033, -0.006 fF | tt, ss, ff | extracted array | met |
| Array area (reported) | none | 4981.8 um² per side | | drawn array | reported |
| DRC, LVS of the array | clean | clean | | drawn array | met |
| Comparator, 1 mV resolves while common mode falls | 4 ns | 3.09 ns (-40 C), 1.86 ns (85 C) | ss | schematic | met |
| Comparator input noise | 0.6 mV | 0.20 (ss) to 0.34 (ff) mV | tt, ss, ff | schematic, .noise estimate | met |
| Preamp gain, 0.4 to 0.9 V common mode | 6 | 7.26 and 5.77 (tt, -40 and 85 C), 8.07 and 6.76 (ss), 6.39 and 4.52 (ff) | tt, ss, ff | schematic | **missed**, pending |
| Preamp net load margin, four mismatch samples | 0.3 | 0.053 to 0.093 | ss, -40 C | schematic | **missed**, pending |
| Preamp offset trim range | 30 mV | 34.2 and 39.9 (tt), 31.9 and 35.8 (ss), 37.2 and 44.8 (ff) mV | tt, ss, ff, -40 and 85 C | schematic | met |
| Bias start-up, tail current 1 us after the ramp | 0.95 | 1.00 | tt, ss, ff | schematic | met |
| Sampling HD3, 4 MHz | -63 dBFS | -71.3 (-40 C), -71.1 (85 C) | ss | schematic | met |
| Largest gate-oxide voltage over vdda | 1.0 | 1.037 (tt), 1.042 (ss), 1.037 (ff) | tt, ss, ff | schematic | **missed**, pending |
| Logic bench: first corrected code | 160 cycles | 154 | | RTL | met |
| Logic bench failures | 0 | 0 of 14 cases | | RTL | met |
| Reset test, unknown outputs | 0 | 0 | | RTL, Icarus | met |
| Controller setup and hold slack, 5 % derate | 0 ns | setup 0.684, hold 0.161 ns | slow, fast | routed on sky130hd | met |
| Controller routing violations | 0 | 0 | | routed on sky130hd | met |

The planted faults (`tests/faults/`) are all caught in that run: a removed start-up device of the bias, a narrow input gate that moves the model's SNDR below 55 dB, a swapped trim sign in the controller, and in the drawn array a mistyped bridge plate and a C2 line drawn on C3's track. The design failures met so far are described in `doc/notes/`, and the block benches at the corner crossings beyond the sign-off corners are in `doc/notes/corner-crossings.md`.

## Open rows

Each row of `signoff/pending` is printed by CI, with its best figure, its recorded attempts and the analysis of why this design does not reach it.

- **Model DNL after calibration** (`newsar:spec:model_dnl`), 0.710 LSB at tt sample 1 against 0.7. The bridge was redrawn for a sub-DAC of 1.07 Cu, in the valley of the model's own sweep (note on the sub-DAC weight and the calibrated DNL), which lowered the count of seeded calibrations above 0.7 LSB. Twenty noise seeds on each of the twelve samples (`make model-seeds`) still put 12 of 240 above 0.7 LSB and the worst at 0.86 LSB, against the study's target of 0.6. With noise-free measurement frames the worst is 0.67 LSB. Each of C1 to C3 is measured once against the stored weights below it, so the stored C1 scatters by about 0.23 LSB, and averaging those frames needs about 82 cycles that the 160-cycle start-up does not have. Four sub-DAC frames, a calibrated C4 and a calibration switch without its pfet dummy did not move the tail.
- **Model agreement before the final rounding** (`newsar:spec:model_fine_agreement`), 0.575 LSB at ss against 0.5, met at tt and ff. At ss the transistors' measurement frames store C1 to C3 0.1 to 0.25 LSB lower than the model does, and lower again at 130 MHz, which points to the quiet preamp's recovery after the large target step (note on top-plate charge).
- **Oxide voltage of the input gates** (`newsar:spec:sampling_oxide`), 1.042 of vdda at ss, read on the simulator's own time points. The bootstrap sequence was changed as planned (the capacitor bottom held until the upper node has risen, a slow pull-down drive), which brought the sampling HD3 at the ff, 85 C, 1.62 V crossing to -79.3 dBFS. What is left is the phase nets from clock_gen passing the rails by 2 to 5 % at their edges. Neutralizing capacitors in clock_gen reached 1.014 to 1.019 but moved the converter's gain by 0.08 % at ff, where the model's decks, which drive the gates with their own phases, do not follow, so they were held back (note on oxide voltage above vdda).
- **Preamp gain** (`newsar:spec:preamp_gain`), 4.52 at ff and 85 C against 6, and **preamp load margin** (`newsar:spec:preamp_load_margin`), 0.053 against 0.3. The pair alone has an intrinsic gain of 5.8 at ff, 85 C and 0.4 V common mode at its fixed length of 0.35 um. Every cascode that reached a gain of 6 and the margin slowed the latch past the comparator's 4 ns at ss, because the outputs sat lower or recovered slowly after the common mode returned to 0.9 V (notes on preamp gain and on the cascoded preamp with drain sinks).
- **A test case of the model** (`c2_heavy_calibrated_dnl`): with the sub-DAC at 1.07 Cu a C2 one LSB heavy moves the cut pieces of the code grid, so the calibrated DNL no longer stays within 0.05 LSB of the reference array. It runs as an expected failure that does not fail CI.

## Setting up

The project needs the tools of the `chip` machine image: ngspice 45 with XSPICE and d_cosim, the sky130A PDK under `$PDK_ROOT`, Magic (whose sky130 generators draw the transistors), a Python with the klayout module (`$PYTHON_EXE`, default `python3`), OpenROAD with its flow scripts under `$FLOW_HOME`, and `signoff`, the sign-off command installed on that image. `.ci/run` installs what Debian provides where the image lacks it (make, g++, Icarus Verilog, Verilator, Yosys), then pytest, NumPy and matplotlib from PyPI, and stops with a message for the rest. Then it runs the test command:

```
make test
```

`make test` is what CI runs: the pytest cases of the measurement code, the spectrum code, the model and the datasheet generator, the pending list, `signoff run` on every configuration in `signoff/`, and the datasheet of that run written under `build/datasheet`. On a clean clone of commit 24488ab, with an empty HOME, `.ci/run` took 19 min 54 s on 8 cores on 2026-12-25 and passed: `SIGNOFF PASS` for the array and `SIGNOFF OPEN` for the converter, every failing item being on the pending list.

## Commands

| Command | What it does |
|---|---|
| `make typ` | whole converter on transistors at the typical corner: calibrate, then convert the DC set, nominal and five mismatch samples |
| `make corners` | the same at tt, ss and ff, each with its five fixed-seed mismatch samples |
| `make model CORNER=ss` | block simulations at one corner, then the model with its four mismatch samples: DNL before and after calibration, INL, missing codes, SNDR; it exits non-zero while a row is missed, as model_dnl is |
| `make model-sweep` | worst DNL of the model against the sub-DAC weight from 1.00 to 1.10 Cu, stored exactly and after calibration with 20 noise seeds, on nominal capacitors or on the block results of a model run (`SWEEP_RUN=folder`) |
| `make model-seeds` | the model's calibration repeated with 20 noise seeds on each corner and mismatch sample of a finished model run (`MODEL_RUN`, default `build/runs/model`); it exits non-zero while the worst DNL is above 0.6 LSB |
| `make model CORNER=ss MODEL_WITHOUT="ktc comparator_noise"` | the same with some of the model's effects at their ideal values (see the note on model effects) |
| `make array` | draws the capacitor array (`layout/dac_array.py`) and runs `signoff run signoff/dac_array.toml`: DRC, LVS, extraction and the extracted-array benches |
| `make array-figure` | redraws `doc/dac_array.png` from the GDS |
| `make switch` | draws the sampling switch (`layout/sample_switch.py`) and runs `signoff run signoff/sample_switch.toml`: DRC, LVS, extraction and the switch bench on the extracted switch |
| `make comparator` | draws the preamp and the latch (`layout/comparator.py`) and runs `signoff run signoff/comparator.toml`: DRC, LVS, extraction and the comparator bench on the extracted cells |
| `make switch-figure`, `make comparator-figure` | redraw `doc/sample_switch.png`, `doc/preamp.png` and `doc/latch.png` from their GDS |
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
| `layout/` | one klayout.db script for each drawn block (capacitor array, sampling switch, preamp and latch), the batch call of the kit's Magic device generators that they share, and the figure script |
| `benches/` | ngspice decks, one for each bench |
| `rtl/` | the controller and its d_cosim wrapper |
| `tb/` | logic bench and reset test |
| `newsar/` | the converter bench, the measurement code, the model and the datasheet generator (Python) |
| `flow/` | the controller's flow configuration and constraints |
| `tests/` | pytest cases, planted faults (`tests/faults/`) and project-written inputs (`tests/cases/`) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | the generated datasheet and its plots, design review, design notes and failure notes |
