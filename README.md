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

## Results

Figures from the sign-off run of 2026-12-23 on this machine (`signoff run signoff/newsar.toml`, the clean run of its fault check). The arrays are not drawn yet, so every transistor figure is on the schematic arrays with estimated wire loads, not on extracted arrays. Noise figures are estimates from .noise.

| Row | Limit | Result | Corners | Source | Status |
|---|---|---|---|---|---|
| DC error after calibration, 4 inputs | 2 LSB | 1.05 LSB (tt), 0.64 (ss), 0.25 (ff) | tt, ss, ff | transistors | met |
| DC error, five mismatch samples | 2 LSB | 0.40 to 1.05 LSB | tt | transistors | met |
| DC error at 10 MS/s (stretch) | 2 LSB | 1.05 LSB | tt | transistors | met |
| Gain error (reported) | none | -0.19 to +1.35 % | tt, ss, ff | transistors | reported |
| Analog and reference power at 8 MS/s | 1.2 mW | 0.13 mW | tt | transistors | met |
| Comparator, 1 mV resolves while common mode falls | 4 ns | 2.50 ns (-40 C), 1.73 ns (85 C) | ss | schematic | met |
| Comparator input noise | 0.6 mV | 0.22 to 0.38 mV | tt, ss, ff | schematic, .noise estimate | met |
| Sub-DAC weight through the bridge | 1.0 Cu | 1.115 to 1.140 Cu | tt, ss, ff | schematic | met |
| Bias start-up, tail current 1 us after the ramp | 0.95 | 1.00 | tt, ss, ff | schematic | met |
| Model agreement with the transistor codes | 1 LSB | 1 LSB | tt, ss, ff | model and transistors | met |
| Model DNL after calibration | 0.7 LSB | 0.45 to 0.81 LSB (1.26 to 1.84 before) | tt, ss, ff, 4 samples | model | pending |
| Model missing codes | 0 | 28 to 31, all at the ends of the range | tt, ss, ff, 4 samples | model | pending |
| Model SNDR, -0.5 dBFS near 4 MHz | 55 dB | 55.8 to 56.5 dB (tt), 34.8 to 35.6 (ss), 53.4 to 53.9 (ff) | tt, ss, ff, 4 samples | model | pending |
| Logic bench: first corrected code | 160 cycles | 154 | | RTL | met |
| Logic bench failures | 0 | 0 of 9 cases | | RTL | met |
| Reset test, unknown outputs | 0 | 0 | | RTL, Icarus | met |
| Controller setup and hold slack, 5 % derate | 0 ns | +0.49 ns and +0.14 ns | slow, fast | routed on sky130hd | met |
| Controller routing violations | 0 | 0 | | routed on sky130hd | met |

The first corrected code comes 154 cycles after reset release. One typical converter run (calibration and twelve conversions, 3 us of simulated time) took 4 min 29 s on one thread on 2026-12-23. The rows still open, with their reasons, are in `signoff/pending`, and the design failures met so far are described in `doc/notes/`.

## Setting up

The project needs the tools of the `chip` machine image: ngspice 45 with XSPICE and d_cosim, Verilator 5, Yosys with read_slang, Icarus Verilog, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on that image. Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on the pending list in `signoff/pending`.

```
python3 -m pip install pytest numpy
make test
```

`make test` is the test command that CI runs: the pytest cases of the measurement code, the spectrum code and the model, the pending list, and `signoff run` on every configuration in `signoff/`. On a clean clone it took 20 min 50 s on 8 cores on 2026-12-23 and ended with `SIGNOFF OPEN`, every failing item being on the pending list.

## Commands

| Command | What it does |
|---|---|
| `make typ` | whole converter on transistors at the typical corner: calibrate, then convert the DC set |
| `make corners` | the same at tt, ss and ff, and five fixed-seed mismatch samples at tt |
| `make model CORNER=tt` | block simulations at one corner, then the model: DNL, INL, missing codes, SNDR |
| `make flow` | the controller through the stock OpenROAD flow on sky130hd |
| `make cosim` | builds the controller into `build/cosim/newsar_cosim.so` for d_cosim |
| `make logic-bench` | Verilator bench of the controller around a behavioural array and comparator |
| `make logic-reset` | Icarus reset test of the controller |
| `make test` | everything that CI runs |

`make model CORNER=ss` runs the Python model at one corner with its four mismatch samples. `make array` and `make datasheet` are not built yet and are listed in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file, and `newsar_core.spice`, which joins them with the estimated wire loads |
| `benches/` | ngspice decks, one for each bench |
| `rtl/` | the controller and its d_cosim wrapper |
| `tb/` | logic bench and reset test |
| `newsar/` | the converter bench, the measurement code and the model (Python) |
| `flow/` | the controller's flow configuration and constraints |
| `tests/` | pytest cases, planted faults (`tests/faults/`) and project-written inputs (`tests/cases/`) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes and failure notes |
