# Comparator decision in front of the adders

In the first cut the comparator output chose the sign of the weight, which then went through a 24-bit adder into the sum register, and the stored weight of C3 came from a 9 by 16 bit multiplier. A pre-check with Yosys and ABC mapped to sky130_fd_sc_hd at ss, -40 C and 1.60 V, followed by OpenSTA at 104 MHz, gave -15.6 ns of slack on the multiplier path. comp arrives late in the cycle because the latch decides in the half period before the edge, so it cannot drive an adder.

We now register the magnitude of the next decision one edge ahead, form both signed sums before the edge and let comp select one. The sub-DAC decisions of the C3 P frame are kept and added after the sub unit has been divided out, so no multiplier is left. The C3 N frame already uses the new sub unit.

The offset decode and the replay of the kept decisions were given the same treatment, with their weights registered one edge ahead. The same pre-check still shows about -4 ns, now on the next-decision magnitude and the code register. Those paths are about ten gates deep, and most of their delay sits on select nets with a large fanout driven by minimum-size cells (4.3 ns in one nor3_1). The netlist is unplaced and unbuffered, so the OpenROAD flow with buffering and repair has to give the real figure.
