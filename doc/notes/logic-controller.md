# SAR controller

The controller (rtl/sar_controller.sv) runs on the inverted converter clock, so each of its rising edges is a falling edge of the clock pin. The latch decides while the clock pin is high and the controller takes the decision and moves the DAC on the following edge. Every frame starts with the sampling gates on from the last edge of the previous frame until edge 2, when latch_en rises. latch_en falls and every bottom plate returns to vref at the last edge of the frame.

## Sequence

Reset release passes through a two-flop synchroniser, and the frames below follow without gaps. Edge counts are from reset release.

| Frame | Edges | Lowered at edge 3 | Bit-cycled | Ends at |
|---|---|---|---|---|
| offset trim | 8 | nothing (sample_cal held on) | trim bits 5 to 0 at edges 3 to 8 | 10 |
| offset A, B | 2 x 13 | C1 on the higher side | C1 .. S1, then the final decision | 36 |
| sub-DAC P, N | 2 x 10 | C7 on P, then on N | S4, S2, S1, Sx, Sta, Stb | 56 |
| C3 P, N | 2 x 13 | C3 on P, then on N | C4 .. C7, S4, S2, S1, Sta, Stb | 82 |
| C2 P, N | 2 x 14 | C2 | C3 .. Stb | 110 |
| C1 P, N | 2 x 15 | C1 | C2 .. Stb | 140 |
| conversion | 13 | C1 on the higher side | C1 .. S1 | 153 |

The first code is registered with valid at edge 154, against the limit of 160. cal_done rises at edge 153 and cal_en falls at edge 140. In the measurement frames the comparison made before edge 3 is not used.

## Arithmetic

Main weights are held in 1/16 LSB, the sub unit in 1/256 LSB and every sum in 1/1024 LSB, so a quarter sub unit in a sum is the sub unit register itself. C4 to C7 are fixed at 560, 320, 160 and 80. Each decision adds or subtracts the weight of the capacitor that it lowered, and the final decision of a frame weighs half of the last capacitor.

- The sub-DAC frames count quarter sub units (16, 8, 4, 4, 2, 2 and 1 for the final decision). With M the N result minus the P result, the sub unit is 10240 / M in 1/256 LSB, from a 16-step restoring divider that ends at edge 73.
- The sub-DAC decisions of the C3 P frame are made before the divider ends. They are kept in a 6-bit register and added to the P result, one an edge, in edges 75 to 80. The C3 N frame already uses the new sub unit.
- A stored weight is half the N result minus the P result, rounded to 1/16 LSB. The N frame sum starts at the rounding half, which saves an adder. C3 is stored at edge 83, C2 at 111 and C1 at 141.
- The offset decisions are kept and decoded in edges 142 to 153, once C1 is known. Each pair of decisions adds the mean of its two signs times the weight, so the stored value is the mean of the two offset results. It is kept as a code bias that also holds mid-scale and the rounding half.
- A code is the conversion sum plus the code bias, taken to the integer part and clipped to 0 to 1023.

The magnitude of the next decision is registered one edge ahead and both signs are summed before the edge. comp then only selects a sum, so the late comparator output never goes through an adder.

cal_fault is set when every decision of the trim frame, of an offset frame or of a measurement frame has the same value. It stays set until reset.

## Registers

| Register | Width | Unit | Reset |
|---|---|---|---|
| weight_c1, weight_c2, weight_c3 | 14 | 1/16 LSB | 3680, 2000, 1040 |
| weight_sub | 15 | 1/256 LSB | 176 |
| code_bias | 24, signed | 1/1024 LSB | 512.5 LSB |
| trim | 6 | 0.9 mV nominal | 32 |

## Co-simulation wrapper

rtl/newsar_cosim.sv has one input vector and two output vectors, because the d_cosim shim cannot drive bits above 31 of one port. d_cosim takes each vector from its highest bit, so the node lists follow the tables from the top.

| Vector | Bits |
|---|---|
| in_bus[2:0] | comp, rst_n, clk |
| out_bus0[25:0] | lower_n[12:0] (25 to 13), lower_p[12:0] (12 to 0) |
| out_bus1[22:0] | cal_fault (22), cal_done (21), valid (20), code[9:0] (19 to 10), trim[5:0] (9 to 4), latch_en (3), cal_en (2), sample_cal (1), sample (0) |

An instance therefore reads `actl [comp rst_n clk] [ln12 .. ln0 lp12 .. lp0 cal_fault cal_done valid code9 .. code0 trim5 .. trim0 latch_en cal_en sample_cal sample] ctl`. When cal_done rises the wrapper prints the stored weights in LSB, the trim code, the offset and cal_fault as `cal: name = value` lines. `make cosim` builds build/cosim/newsar_cosim.so with `ngspice vlnggen` and stops if the port order that vlnggen found differs from the table.

## Testbenches

`make logic-bench` runs tb/logic_bench.sv in Verilator around a behavioural array with per-side capacitor errors, a sub-DAC behind a 1.5 Cu bridge, 2 Cu of top-plate parasitic, and a comparator whose offset the trim reduces by 0.9 mV a step. The residual offset of the C3 cases is applied outside the trim frame only, so that the trim cannot remove it. Each case converts 97 DC inputs from -0.95 to +0.95 V and compares every code with the ideal code of the behavioural array, whose LSB is set by its own C7 at 5 LSB.

| Case | Sub-DAC (Cu) | Offset | Other |
|---|---|---|---|
| offset_pos25, offset_neg25 | 1.1 | +25 mV, -25 mV | |
| sub_1p0, sub_1p1, sub_1p2 | 1.0, 1.1, 1.2 | 3 mV | |
| c1_heavy | 1.1 | 3 mV | C1 1 LSB heavy |
| c3_heavy, c3_light | 1.1 | 3 mV | C3 0.1 LSB heavy with +0.95 LSB residual offset, and the mirror |
| offset_pos40 | 1.1 | +40 mV | beyond the trim range, cal_fault expected |

A check fails when a code is more than 1 LSB from the rounded ideal code, when C3 is stored more than 0.15 LSB from the truth in the C3 cases, when the sub unit is stored more than 0.05 LSB from the truth, when cal_fault differs from its expected value, or when calibration or a code does not arrive. The sub unit check is there because a wrong sub unit alone stays inside the code tolerance.

`make logic-reset` runs tb/reset_test.sv in Icarus. It asserts reset, checks the reset values, releases reset and drives comp from a fixed-seed LFSR for 400 edges, and counts the output bits that were ever unknown.
