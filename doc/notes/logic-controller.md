# SAR controller

The controller (rtl/sar_controller.sv) runs on the inverted converter clock, so each of its rising edges is a falling edge of the clock pin. The latch decides while the clock pin is high, and the controller takes the decision and moves the DAC on the following edge. latch_en falls and every bottom plate returns to vref at the last edge of each frame, and the sampling gates (sample, or sample_cal in calibration) turn on at that same edge.

A conversion samples the input for two cycles. Calibration frames sample a constant (vcm through the calibration gates), so the measurement frames of C3, C2 and C1 get a one-cycle precharge: the gates open at edge 1 of the frame instead of edge 2. The offset frames and the sub-DAC frames keep two cycles, because at the slow corner one cycle left up to 2.7 mV of the previous frame's restore step in their sample (see the note on calibration gate settling). A measurement frame still lowers its capacitor one edge after the gates open and never on the same edge, because a bottom plate that moves before the gates are off would lose part of its charge to vcm.

## Sequence

Reset release passes through a two-flop synchroniser, and the frames below follow without gaps. Edge numbers count controller edges from reset release.

| Frame | Edges | Gates open | Lowered first | Bit-cycled, then the final decision | Edges from release |
|---|---|---|---|---|---|
| reset synchroniser | 2 | | | | 1 to 2 |
| offset trim | 8 | sample_cal held on | nothing | trim bits 5 to 0 at frame edges 3 to 8 | 3 to 10 |
| offset A, B | 2 x 13 | edge 2 | C1 on the higher side | C1 .. S1 | 11 to 36 |
| sub-DAC P, N | 2 x 11 | edge 2 | C7 at edge 3, on P then on N | S4, S2, S1, Sx, Sta, Stb, Sq | 37 to 58 |
| C3 P, N | 2 x 12 | edge 1 | C3 at edge 2 | C4, C5, C6, S4, S2, S1, Sta, Stb, Sq | 59 to 82 |
| C2 P, N | 2 x 14 | edge 1 | C2 at edge 2 | C3 .. C7, S4, S2, S1, Sta, Stb, Sq | 83 to 110 |
| C1 P, N | 2 x 15 | edge 1 | C1 at edge 2 | C2 .. C7, S4, S2, S1, Sta, Stb, Sq | 111 to 140 |
| first conversion | 13 | edge 2 | C1 on the higher side | C1 .. S1 | 141 to 153 |

The first code is registered with valid at edge 154, against the limit of 160 cycles (`make logic-bench`, 2026-12-24). cal_en falls at edge 140 and cal_done rises at edge 153. In the measurement frames the comparison made before the capacitor is lowered is not used.

quiet, a further output, is high through the sub-DAC, C3, C2 and C1 frames and puts the preamp in its quieter, slower setting (see the note on comparator noise in calibration frames).

Every measurement frame ends on Sq, the quarter unit on the sub node, so its final decision weighs S1/8 and its result lands on odd eighths of a sub unit. A frame that ended on Stb landed on odd quarters and kept up to S1/4 of error, the same in both frames of a pair.

The C3 frames skip C7. C3 is 13 units, exactly C4 + C5 + C6, so the residue after C6 is only their mismatch and the comparator offset, well inside the 8.4 S1 that the sub-DAC resolves after C6. With C7 in the frame the sub-DAC had to resolve a whole C7, and the error of the stored sub unit came into C3 at full size (see the note on the C3 frame and the sub unit). C2 and C1 need no such change, because C7 already brings their residue back near zero.

## Arithmetic

Main weights are held in 1/64 LSB, the sub unit in 1/256 LSB and every sum in 1/2048 LSB, so an eighth of a sub unit in a sum is the sub unit register itself. Each decision adds or subtracts the weight of the capacitor that it lowered, and the final decision of a frame weighs half of the last capacitor (S1/2 in conversions, S1/8 in measurements).

- The code unit is set digitally. One unit capacitor weighs 83/16 LSB (5.1875 LSB), so C4 to C7 are fixed at 2324, 1328, 664 and 332 in 1/64 LSB.
- The sub-DAC frames count eighth sub units (32, 16, 8, 8, 4, 4, 2, and 1 for the final decision). With M the N result minus the P result, the sub unit is 64 x 332 / M in 1/256 LSB, rounded. A restoring divider forms the ten low quotient bits in edges 56 to 65. A quotient of 1024 or more (a sub unit of 4 LSB, M of 20 or less) saturates at 1023 and sets cal_fault.
- The sub-DAC decisions of the C3 P frame are made before the sub unit is known. They are kept in a 7-bit register and added to the P result, one an edge, in edges 68 to 74. The C3 N frame already uses the new sub unit.
- A stored weight is half the N result minus the P result, rounded to 1/64 LSB. The N frame sum starts at the rounding half, which saves an adder. C3 is stored at edge 79, C2 at 107 and C1 at 137.
- The offset decisions are kept and decoded in edges 138 to 148, once C1 is known. Each pair of decisions adds the mean of its two signs times the weight, so the stored value is the mean of the two offset results. It is kept as a code bias that also holds mid-scale and the rounding half.
- A code is the conversion sum plus the code bias, taken to its integer part. A negative result gives code 0 and a result of 1024 or more gives code 1023.

The magnitude of the next decision is registered one edge ahead and both signs are summed before the edge. comp then only selects a sum, so the late comparator output never goes through an adder.

cal_fault is set when every decision of the trim frame, of an offset frame or of a measurement frame has the same value, or when the divider saturates. It stays set until reset.

## Code scale

The array spans vref times its switched capacitance over its total, about +/-0.967 V with 3.4 Cu of top-plate parasitic (Cp), so no array reaches the +/-1 V of the ideal code scale. We set the code unit so that the array's own range overfills codes 0 to 1023 and every input beyond it clips. With all decisions one way the sum is 83/16 x (98 + 7.5/8 x sub-DAC) LSB, where the sub-DAC is in Cu. For whole-unit capacitors this gives the margins below.

| Case | Value | Margin |
|---|---|---|
| sum of weights, sub-DAC 1.0 Cu | 513.2 LSB | 1.7 LSB beyond the 511.5 that code 0 and code 1023 need |
| sum of weights, sub-DAC 1.1 Cu | 513.7 LSB | 2.2 LSB |
| code of +0.95 V, Cp 3.5 Cu | 512.5 + 0.95 x 5.1875 x 102.8 = 1019.1 | 3.9 LSB below 1023 |
| code of -0.95 V, Cp 3.5 Cu | 5.9 | 4.9 LSB above 1 |

The decoded comparator offset moves both ends the same way, by up to about 0.25 LSB after the trim and more where the trim step is coarse. We first took 333/64 LSB, which splits the margins evenly for whole units. The converter bench at tt then gave codes 1021 and 4 at +0.95 V and -0.95 V, and 1020 to 1022 at +0.95 V over its five mismatch samples (`signoff sim signoff/newsar.toml converter --corner tt`, 2026-12-24), which puts Cp near 3.6 Cu and leaves one code below the limit. In the model the stored C1 and C2 of the mismatch samples came out 0.2 to 0.5 % above whole units, so their sums of weights were 516.4 to 517 LSB and the ends kept 4 LSB or more. We therefore moved to 83/16 LSB, which gains about 1.5 codes at +/-0.95 V and still reaches both end codes in every model sample. The converter run at tt and 130 MHz then gave codes 5 and 1018 (`signoff sim -j 1 --samples 0 signoff/newsar.toml converter --corner tt`, 2026-12-24). The gain is about 4 % above 1024 codes per 2 V. It is not calibrated and is reported.

## Registers

| Register | Width | Unit | Reset |
|---|---|---|---|
| weight_c1, weight_c2, weight_c3 | 15 | 1/64 LSB | 15272, 8300, 4316 (46, 25 and 13 units) |
| weight_sub | 15 | 1/256 LSB | 176 (a sub-DAC of 1.06 Cu) |
| code_bias | 24, signed | 1/2048 LSB | 512.5 LSB |
| trim | 6 | 0.9 mV nominal | 32 |

## Co-simulation wrapper

rtl/newsar_cosim.sv has one input vector and two output vectors, because the d_cosim shim cannot drive bits above 31 of one port. d_cosim takes each vector from its highest bit, so the node lists follow the table from the top.

| Vector | Bits |
|---|---|
| in_bus[2:0] | comp, rst_n, clk |
| out_bus0[27:0] | lower_n[13:0] (27 to 14), lower_p[13:0] (13 to 0) |
| out_bus1[23:0] | cal_fault (23), cal_done (22), valid (21), code[9:0] (20 to 11), trim[5:0] (10 to 5), quiet (4), latch_en (3), cal_en (2), sample_cal (1), sample (0) |

The instance in spice/newsar_core.spice reads `actl [comp rst_n clk] [ln13 .. ln0 lp13 .. lp0 cal_fault cal_done valid code9 .. code0 trim5 .. trim0 quiet latch_en cal_en sample_cal sample] ctl`, each node with the suffix _d. Bit 13 drives the Sq inputs of the drivers (lp13, ln13) through a dac_bridge and a sky130_fd_sc_hd__buf_2 like the other sub-DAC bits. When cal_done rises the wrapper prints the stored weights in LSB, the trim code, the offset and cal_fault as `cal: name = value` lines. `make cosim` builds build/cosim/newsar_cosim.so with `ngspice vlnggen` and stops if the port order that vlnggen found differs from the table.

## Testbenches

`make logic-bench` runs tb/logic_bench.sv in Verilator around a behavioural array and comparator. The array has per-side capacitor errors, a sub-DAC behind a 1.5 Cu bridge with Sq as a quarter sub unit, and 2 Cu of top-plate parasitic. The comparator offset is reduced by 0.9 mV a trim step. A residual offset, where a case has one, is applied outside the trim frame only, so that the trim cannot remove it. The ideal code of an input is that of the behavioural array, whose own C7 sets the LSB at 83/16.

| Case | Sub-DAC (Cu) | Offset | Other | Inputs |
|---|---|---|---|---|
| offset_pos25, offset_neg25 | 1.1 | +25 mV, -25 mV | | ramp |
| sub_1p0, sub_1p1, sub_1p2 | 1.0, 1.1, 1.2 | 3 mV | | ramp |
| c1_heavy | 1.1 | 3 mV | C1 0.2 Cu heavy | ramp |
| c3_heavy, c3_light | 1.1 | 3 mV | C3 0.02 Cu heavy with +0.95 LSB residual offset, and the mirror | ramp |
| offset_pos40 | 1.1 | +40 mV | beyond the trim range, cal_fault expected | ramp |
| clip_low, clip_high | 1.0 | 3 mV | C1 0.3 Cu light, residual offset +0.5 and -0.5 LSB | ends |
| c3_midway | 1.06 | 0.01 mV | whole units and equal sides, C3 residue at 1.9 quarter sub units | ramp |
| exact_ramp, exact_clip | 1.0 | 3 mV | whole units and equal sides | ramp, ends |

The ramp is 97 DC inputs from -0.95 to +0.95 V. The end set is -1.2, -1.0, -0.99, -0.5, 0, 0.5, 0.99, 1.0 and 1.2 V, of which six lie more than 5 mV beyond the array's range.

A check fails when a code is more than 1 LSB from the rounded ideal code, when an input more than 5 mV beyond the array's range gives anything but exactly 0 or 1023, when fewer than six end-set inputs lie beyond the range, when cal_fault differs from its expected value, or when calibration or a code does not arrive. The code checks are extended as follows.

- The first code must come at most 160 edges after reset release, and cal_done must already be high when it does.
- On the ramp, the least-squares slope of the codes against the ideal codes (ends excluded) must be within 0.1 % of one. A code unit of 333/64 LSB instead of 332/64 gives 0.3 %, which the 1 LSB code check alone catches only near the ends of the ramp.

Stored weights are checked as well.

- C3 within 0.15 LSB of the truth in c3_heavy and c3_light.
- C1, C2 and C3 within S1/8 of the truth in the cases with whole units (c3_midway, exact_ramp, exact_clip), which means 46, 25 and 13 times 332 in 1/64 LSB where C3 is whole. In c3_midway a frame that ends on Stb stores C3 about 0.9 quarter sub unit (0.15 LSB) off. The RTL stores it 0.077 LSB off, against S1/8 = 0.086 LSB.
- The sub unit within 0.05 LSB of the truth in every case that expects no fault, because a wrong sub unit alone stays inside the code tolerance.

The sub-DAC frames leave 1.375 S1 of range beyond C7, which is 0.9 LSB with the sub-DAC at 1.0 Cu. That is why the end-set cases carry 0.5 LSB of residual offset and not the 0.95 LSB of the C3 cases. A trimmed comparator leaves at most half a trim step (about 0.25 LSB).

The frames are checked from the controller outputs. A frame is counted at each rising edge of latch_en, and its precharge is the number of edges at which a gate is on while latch_en is low.

| Frames | Precharge | Gate | Sq lowered |
|---|---|---|---|
| offset A, B | 2 | sample_cal | never |
| sub-DAC P, N | 2 | sample_cal | once |
| C3, C2, C1 P and N | 1 | sample_cal | once |
| conversions | 2 | sample | never |

A capacitor that is lowered while a gate is on, or at the edge that turns the gate off, fails the case in every frame. Fewer than twelve frames before the case ends fail it too.

All 14 cases pass, with the first code at edge 154 and code slopes between 0.9995 and 1.0004 (`make logic-bench`, 2026-12-24). Each new check was tried once on a modified copy of the RTL: a code unit of 333, two precharge cycles in the C3 frames, one precharge cycle in the sub-DAC frames, C2 lowered at the edge that turns the gate off, C3 frames without Sq, Sq at twice its weight and a trim frame seven edges longer each made the bench fail.

`make logic-registers` runs the same bench and rewrites tests/cases/logic_bench_registers.csv from its `csv:` lines. The file holds, for every case without residual offset, the stored registers, the trim code, cal_fault and a checksum of its codes (the sum of each code times its place in the case, from 1). tests/test_model.py repeats each case in the model and must match every value exactly.

`make logic-reset` runs tb/reset_test.sv in Icarus. It asserts reset, checks the reset values, releases reset and drives comp from a fixed-seed LFSR for 400 edges, and counts the output bits that were ever unknown.
