# Wrong decisions after a large residue

The first whole-converter run at tt calibrated correctly (C1 229.6, C2 124.8, C3 65.0 LSB) but converted -0.31 V about 6 LSB low. Reading the top plates at each decision showed decision 4 taken the wrong way with +19 mV at the comparator input, right after a residue of -108 mV. The preamp settles with a time constant of about 2 ns, so after one 4.8 ns phase it still carried about a fifth of the previous residue, and 19 mV is more than the 10 mV that the capacitors after C4 can absorb.

We added an equaliser to the latch. As soon as either side of the StrongARM has decided, a gate on the two set lines turns on an nfet that shorts the preamp outputs for the rest of the evaluation phase. Every residue then starts from zero at the falling clock edge. The same run then gave a DC error of 1.05 LSB, and no decision above 1 mV went the wrong way.

Since the latch took a pfet pair, the gate is also held off by clk, so the short ends one gate after the falling clock edge, and the switch is 4 um wide to clear the quiet capacitors (see the note "Latch input pair at the preamp's low output common mode").

This holds only while the DAC moves at the falling clock edge. With the routed controller's delay the latch clock is now held until the DAC has moved (note "Preamp memory with the routed controller's delay").
