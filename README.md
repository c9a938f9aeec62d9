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

Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off. The CI run of commit 021a43e on a clean clone (2026-12-25, ending 20:19 UTC, 34 min 38 s on 8 cores) ended `SIGNOFF PASS` for the drawn array (`signoff/dac_array.toml`) and for the drawn comparator (`signoff/comparator.toml`: preamp, latch and bias), and `SIGNOFF OPEN` for the drawn sampling switch (`signoff/sample_switch.toml`) and for the converter (`signoff/newsar.toml`), every failing item being on the pending list. The run is over the 30 minutes that CI aims at, because the converter runs with the latch hold simulate more slowly. The converter is not signed off. With every drawn block extracted and the routed controller's delays in every converter run, its open rows are the model DNL, the oxide voltage of the input gates, the preamp's gain and load margin, the code range at ff, and the mismatch samples at tt, where three of five raise cal_fault and one converts 5.7 LSB off, set out under Open rows below with their figures and what was tried.

## Results

Every figure below comes from that CI run. The capacitor arrays, the sampling switches, the preamp, the latch and the bias are drawn (one script each under `layout/`) and extracted with their capacitance, and every converter, model and block figure uses their extracted netlists. clock_gen, vcm_gen, the DAC drivers, the calibration gate, the sub-node reset and ref_decap are still schematics, with estimated wires between blocks. Noise figures are estimates from .noise. Every controller output that reaches an analog block moves at the routed controller's delay from its clock pin, read from the flow's timing at the matching Liberty corner (`benches/controller_delays.txt`); the slowest DAC line arrives 1.12 ns (tt), 2.29 ns (ss) and 0.78 ns (ff) after the clock edge. `doc/datasheet.md`, generated from the same run, lists every row with its least, typical and greatest value and its plots.

| Drawn block | Area | Layout |
|---|---|---|
| Capacitor array, one side | 4981.8 um² | ![array](doc/dac_array.png) |
| Sampling switch, one side | 2131.6 um² | ![switch](doc/sample_switch.png) |
| Preamp | 17698 um² | ![preamp](doc/preamp.png) |
| Latch | 2218.1 um² | ![latch](doc/latch.png) |
| Bias | 1394.9 um² | ![bias](doc/bias.png) |

| Row | Limit | Result | Corners | Source | Status |
|---|---|---|---|---|---|
| DC error after calibration, 4 inputs | 2 LSB | 0.18 (tt), 0.74 (ss), 1.02 (ff) LSB | tt, ss, ff | transistors, extracted blocks | met |
| DC error, five mismatch samples | 2 LSB | 0.18 to 1.92 LSB, and 5.70 LSB at sample 4 | tt | transistors, extracted blocks | **missed**, pending |
| DC error at 10 MS/s (stretch) | 2 LSB | 0.85 LSB | tt | transistors, extracted blocks | met |
| Gain error (reported) | none | +4.6 % (tt), +3.7 % (ss), +5.2 % (ff) | tt, ss, ff | transistors, extracted blocks | reported |
| Codes of -0.95 V and +0.95 V | 1 and 1022 | 3 and 1021 (tt), 8 and 1017 (ss), 0 and 1023 (ff) | tt, ss, ff | transistors, extracted blocks | **missed at ff**, pending |
| Calibration without cal_fault | cal_fault low | low | tt, ss, ff | transistors, extracted blocks | met |
| Calibration without cal_fault, five mismatch samples | cal_fault low | set at samples 2, 3 and 4 | tt | transistors, extracted blocks | **missed**, pending |
| Analog and reference power at 8 MS/s | 1.2 mW | 0.585 mW | tt | transistors, extracted blocks | met |
| Comparator common mode, last decision | 0.4 V | 0.417 (tt), 0.414 (ss), 0.420 (ff) V | tt, ss, ff | transistors, extracted blocks | met |
| Sub node minimum | 0.05 V | 0.52 (tt), 0.45 (ss), 0.33 (ff) V | tt, ss, ff | transistors, extracted blocks | met |
| Model agreement with the transistor codes | 1 LSB | 0 (tt), 1 (ss), 1 (ff) | tt, ss, ff | model and transistors | met |
| Model agreement before the final rounding | 0.5 LSB | 0.30 (tt), 0.39 (ss), 0.50 (ff) | tt, ss, ff | model and transistors | met |
| Model DNL after calibration | 0.7 LSB | 0.44 to 0.90 LSB, worst at ss sample 4 | tt, ss, ff, 4 samples | model | **missed**, pending |
| Model DNL before calibration (reported) | none | 0.64 to 0.97 LSB | tt, ss, ff, 4 samples | model | reported |
| Model missing codes | 0 | 0 | tt, ss, ff, 4 samples | model | met |
| Model SNDR, -0.5 dBFS near 4 MHz (stretch 57 dB) | 55 dB | 58.1 to 58.8 dB | tt, ss, ff, 4 samples | model | met, stretch met |
| Sub-DAC weight through the bridge | 1.0 Cu | 1.061 to 1.077 | tt, ss, ff | extracted array | met |
| C4, C5, C6 against their share of C7 | 0.1 fF | -0.044, -0.033, -0.006 fF | tt, ss, ff | extracted array | met |
| Comparator, 1 mV resolves while common mode falls | 4 ns | 3.27 ns (-40 C), 1.71 ns (85 C) | ss | extracted preamp, latch and bias | met |
| Comparator input noise | 0.6 mV | 0.15 (ss) to 0.26 (ff) mV | tt, ss, ff | extracted comparator, .noise estimate | met |
| Preamp gain, 0.4 to 0.9 V common mode | 6 | 6.68 and 4.71 (tt, -40 and 85 C), 7.46 and 5.97 (ss), 5.75 and 3.37 (ff) | tt, ss, ff | extracted preamp | **missed**, pending |
| Preamp net load margin, four mismatch samples | 0.3 | -19.6 to 0.090 | ss, -40 C | extracted preamp | **missed**, pending |
| Preamp offset trim range | 30 mV | 34.6 to 47.9 mV | tt, ss, ff, -40 and 85 C | extracted preamp | met |
| Bias start-up, tail current 1 us after the ramp | 0.95 | 1.00 | tt, ss, ff | extracted bias and preamp | met |
| Sampling HD3, 4 MHz | -63 dBFS | -70.9 (-40 C), -70.7 (85 C) | ss | extracted switch and array | met (held open in the switch's configuration, see below) |
| Largest gate-oxide voltage over vdda | 1.0 | 1.026 (tt), 1.037 (ss), 1.028 (ff) | tt, ss, ff | extracted switch and array | **missed**, pending |
| DRC (KLayout and Magic) and LVS of every drawn block | clean | clean | | drawn blocks | met |
| Logic bench: first corrected code | 160 cycles | 154 | | RTL | met |
| Logic bench failures | 0 | 0 of 14 cases | | RTL | met |
| Reset test, unknown outputs | 0 | 0 | | RTL, Icarus | met |
| Controller setup and hold slack, 5 % derate | 0 ns | setup 0.195, hold 0.149 ns | slow, fast | routed on sky130hd | met |
| Margin of the converter bench's controller delays over the routed ones | 0 ns | 0.03 ns | tt, ss, ff Liberty | routed on sky130hd | met |
| Controller routing violations | 0 | 0 | | routed on sky130hd | met |

The planted faults (`tests/faults/`) are all caught in that run: in the converter's configuration a start-up device of the bias with its gate on vss, a narrow input gate that raises the sampling HD3 to -48 dBFS at ss (both drawn and netlisted alike), and a swapped trim sign in the controller; in the drawn array a mistyped bridge plate and a C2 line drawn on C3's track; a latch cross-coupled gate on its own drain; and a boost-node pfet of the switch with its well on vdda. The design failures met so far are described in `doc/notes/`, and the block benches at the corner crossings beyond the sign-off corners are in `doc/notes/corner-crossings.md`.

## Open rows

Each row of `signoff/pending` is printed by CI, with its best figure, its recorded attempts and the analysis of why this design does not reach it yet.

- **Code range at ff** (`newsar:spec:code_range_low`, `code_range_high`): -0.95 V and +0.95 V convert to codes 0 and 1023 at ff against 1 and 1022. The drawn switch and preamp raise the fixed top-plate capacitance to 4.93 Cu at ff, against the 3.5 Cu that the code range allows; most of the rise is the preamp's input wiring, part of which couples to the other input and to the preamp's own outputs (note on the code range with the drawn front end). No attempt yet.
- **DC error and cal_fault over mismatch samples** (`newsar:spec:dc_accuracy_mismatch`, `calibration_clean_mismatch`): of five samples at tt, samples 2, 3 and 4 raise cal_fault, and sample 4 converts 5.70 LSB off; the others give 0.18 to 1.92 LSB. Each change of device count draws other mismatch for every fixed-seed sample, and the drawn preamp latches in three of its four ss samples, which points at the comparator's offset under mismatch (note on the calibration fault at one mismatch sample). No attempt yet.
- **Model DNL after calibration** (`newsar:spec:model_dnl`), 0.90 LSB at ss sample 4 against 0.7 on the drawn blocks, 0.74 before them. Each of C1 to C3 is measured once against the stored weights below it, so the frame noise scatters the stored C1 by about 0.23 LSB, and averaging those frames needs about 82 cycles that the 160-cycle start-up does not have (notes on the sub-DAC weight and the calibrated DNL, and on the thin margin of the model DNL).
- **Oxide voltage of the input gates** (`newsar:spec:sampling_oxide`, `sample_switch:spec:sampling_oxide/schematic`), 1.037 of vdda at ss on the drawn switch. With ideal phases in place of clock_gen the drawn switch reads 1.051 to 1.053, so the excess is the cell's own response to the phase edges, not only clock_gen's overshoot (note on oxide voltage above vdda).
- **Preamp gain and load margin** (`newsar:spec:preamp_gain`, `preamp_load_margin`): the extracted preamp's gain is 3.37 at ff and 85 C against 6, 10 to 25 % below the schematic's, and three of its four ss mismatch samples have a negative net load margin. Every cascode that reached a gain of 6 and the margin slowed the latch past the comparator's 4 ns at ss (notes on preamp gain and on the cascoded preamp with drain sinks).
- **The switch's own configuration** (`sample_switch:spec:sampling_hd3`, `sampling_oxide`): its bench holds clock_gen, the calibration gate, the DAC drivers and the sub-node reset, which are not drawn, so signoff holds both rows open; HD3 itself is met at -70.9 dBFS.
- **The comparator at the converter's own timing at ss** (`comparator_converter_timing`): the routed controller's DAC lines leave 2.25 ns after its clock pin at ss and -40 C, so the preamp gets about 2.5 ns after the DAC has moved, and 1 mV resolves in 4.15 ns against the 4 ns that the comparator's bench shows with the whole half period (3.27 ns). The converter's rows hold at ss. A larger margin needs the DAC registers off the controller's clock tree (note on preamp memory with the routed controller's delay).
- **A test case of the model** (`c2_heavy_calibrated_dnl`) and **clock_gen's internal overshoot** (`clock_gen_phase_overshoot`) are project rows, unchanged.

The converter rows were first met with a controller that moved its outputs 10 ps after its edge. With the routed controller's delays the DC error rose to 4.7 LSB at tt, because the preamp amplified the last residue until the DAC moved. clock_gen now holds the latch, and with it the preamp equaliser, until a delay from the controller's clock has passed its slowest DAC line, and the latch clock rises a little after clk (note on preamp memory with the routed controller's delay).

## Setting up

The project needs the tools of the `chip` machine image: ngspice 45 with XSPICE and d_cosim, the sky130A PDK under `$PDK_ROOT`, Magic (whose sky130 generators draw the transistors), a Python with the klayout module (`$PYTHON_EXE`, default `python3`), OpenROAD with its flow scripts under `$FLOW_HOME`, and `signoff`, the sign-off command installed on that image. `.ci/run` installs what Debian provides where the image lacks it (make, g++, Icarus Verilog, Verilator, Yosys), then pytest, NumPy and matplotlib from PyPI, and stops with a message for the rest. Then it runs the test command:

```
make test
```

`make test` is what CI runs: the pytest cases of the measurement code, the spectrum code, the model and the datasheet generator, the pending list, `signoff run` on every configuration in `signoff/` (the array first, then the converter beside the switch and the comparator), and the datasheet of that run written under `build/datasheet`. On a clean clone of commit 47e0fa3, with an empty HOME, `.ci/run` took 25 min 53 s on 8 cores on 2026-12-25 and passed: `SIGNOFF PASS` for the array and the comparator and `SIGNOFF OPEN` for the switch and the converter, every failing item being on the pending list.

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
| `make flow` | the controller through the stock OpenROAD flow on sky130hd, with its area and power at the typical corner and its clock-to-output delays at the Liberty corner of each converter corner |
| `make controller-delays` | writes `benches/controller_delays.txt`, the routed delays that the converter bench applies, from the flow's reports |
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
