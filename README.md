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

RESULTS_TABLE

## Setting up

The project needs the tools of the `chip` machine image: ngspice 45 with XSPICE and d_cosim, Verilator 5, Yosys with read_slang, Icarus Verilog, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on that image. Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on the pending list in `signoff/pending`.

```
python3 -m pip install pytest numpy
make test
```

`make test` is the test command that CI runs: the pytest cases of the measurement code, the pending list, and `signoff run` on every configuration in `signoff/`.

## Commands

| Command | What it does |
|---|---|
| `make typ` | whole converter on transistors at the typical corner: calibrate, then convert the DC set |
| `make corners` | the same at tt, ss and ff, and five fixed-seed mismatch samples at tt |
| `make cosim` | builds the controller into `build/cosim/newsar_cosim.so` for d_cosim |
| `make logic-bench` | Verilator bench of the controller around a behavioural array and comparator |
| `make logic-reset` | Icarus reset test of the controller |
| `make test` | everything that CI runs |

`make array`, `make model` and `make datasheet` are not built yet and are listed in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file, and `newsar_core.spice`, which joins them with the estimated wire loads |
| `benches/` | ngspice decks, one for each bench |
| `rtl/` | the controller and its d_cosim wrapper |
| `tb/` | logic bench and reset test |
| `newsar/` | the converter bench and the measurement code (Python) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes and failure notes |
