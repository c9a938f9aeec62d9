# Preamp memory with the routed controller's delay

## Failure

The converter bench gave the co-simulated controller 10 ps from its clock edge to its outputs. The routed controller takes 1.2 to 1.3 ns at tt from its clock pin to a DAC output, 2.5 to 2.6 ns at ss and -40 C and 0.8 to 0.9 ns at ff (flow's timing at the matching Liberty corner, with the flow's port buffers). With those delays on every output, the converter at tt converted -0.95, -0.31, +0.33 and +0.95 V to codes 3, 341, 688 and 1021, a DC error of 4.71 LSB against 2, with calibration complete and no cal_fault.

## Cause

The latch resets at the falling clock edge and its equaliser then releases the preamp outputs. The DAC moves one controller delay later, so for that time the preamp amplifies the previous residue again. With its time constant of about 2 ns it cannot turn round before the next decision when a small residue of the other sign follows a large one, and the residue left after the wrong decision is more than the later capacitors can take back. The note on wrong decisions after a large residue cured the same fault for a controller without delay.

## Fix

clock_gen keeps the latch clock high, and so the latch decided and the preamp outputs shorted, until `hold` falls. `hold` follows clk_ctrl through a narrow nfet that discharges a 0.23 pF capacitor. The nfet is of minimum length, so the delay follows the controller's short-channel cells over corners. In a deck of clock_gen alone (scratch runs, 2026-12-25) the latch clock falls 1.76 ns (tt), 3.09 ns (ss, -40 C) and 1.23 ns (ff) after clk falls, while the slowest DAC line leaves the controller 1.09, 2.25 and 0.74 ns after its clock pin, which itself follows clk by 0.14 to 0.26 ns.

At ss the preamp then had too little of the cycle left, so the latch clock also rises later than clk, by 0.32 ns (tt), 0.52 ns (ss) and 0.23 ns (ff). The controller's outputs now leave without the flow's port buffers, which took 0.23 ns off at ss. The constraints bound every DAC line to 2.8 ns after the clock port at the flow's slow corner and give those lines no hold bound, since they feed no register.

The converter bench applies the routed delay of each controller output that reaches an analog block, from `benches/controller_delays.txt`, which `make controller-delays` writes from the flow's reports (30 ps added, rounded up to 10 ps). The flow bench prints the margin of that table over the routed controller, which must not be negative.

## Attempts

The first delay line was a chain of sky130_fd_sc_hd delay cells in newsar_core. dlygate4sd3_1 stops ngspice's model check at ss and -40 C (its hvt pfet of 0.5 um length), so the chain took clkdlybuf4s50_1. These runs are scratch runs of the converter deck on the extracted blocks (2026-12-25).

- Latch clock held until 3.75 ns at ss (five cells), flow's port buffers in place: cal_fault at ss, DC error 0.53 LSB.
- Held until 3.13 ns (four cells), port buffers in place: cal_fault, 0.51 LSB.
- Held until 3.11 ns, no port buffers, latch clock rising with clk: cal_fault, 0.84 LSB.
- As the last, with the rise 0.52 ns later: 0.18 (tt), 0.74 (ss) and 1.02 LSB (ff), 0.85 LSB at 130 MHz, no cal_fault.

The cell chain made the converter run 2.3 times slower at ss, because its slow internal nodes kept the time step small for most of each cycle (50 cycles in 4.4 min against 1.9 min without it). The single ramp in clock_gen replaced it with about the same timing.

## Margin at ss

At ss and -40 C the period is only just long enough. From the controller's edge, the DAC lines take 2.25 ns, the buffers and drivers about 0.3 ns more, the preamp about 2.5 ns to bring 1 mV far enough, and the latch up to 4 ns. The comparator bench at that timing (1 mV steps 2.6 ns after the falling clock edge, latch clock high from 0.52 ns after the rising edge to 3.1 ns after the falling edge) resolved in 4.15 ns at -40 C and 1.87 ns at 85 C, against 3.27 and 1.71 ns with the whole half period for the preamp. The comparator's own bench keeps the whole half period. A larger margin needs the DAC registers off the controller's clock tree, which takes 1.4 ns of the 2.25 ns at ss.
