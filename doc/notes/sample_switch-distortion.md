# Sample switch distortion at the slow cold corner

## Problem

The transmission gate cannot hold HD3 at or below -63 dBFS at ss, 1.62 V and -40 C with any width that fits the top-plate parasitic budget. With a 1.62 V gate drive both lvt devices sit close to threshold when the input is near the 0.9 V common mode (the nfet source is lifted by body effect, the pfet has 0.72 V of gate drive), so Ron peaks sharply in mid-range. The even part of Ron is several times the 56 ohm that -63 dBFS allows with the 2 pF array at 4 MHz (HD3 is about omega C dR / 4).

Results of the tracked 4 MHz transient through 50 ohm into 2.1 pF, full-scale input:

| nfet / pfet width (um) | ss -40 C HD3 (dBFS) | ss 85 C HD3 (dBFS) | tt 27 C HD3 (dBFS) | top-plate load in hold, 0.42 to 1.4 V (fF) |
|---|---|---|---|---|
| 12 / 12 | -34.0 | -40.8 | -59.1 | 35 to 49 |
| 24 / 24 | -40.8 | | | 69 to 98 |
| 40 / 80 | -48.8 | | -73.2 | 149 to 275 |
| 80 / 160 | -54.0 | | | |

HD3 improves by only 6 dB for each doubling of width, so -63 dBFS would take about 9 times the area of the 40/80 gate.

## Fix

None inside this cell. We keep the 12/12 gate as the first cut because the parasitic budget also sets the code range.

A gate whose nfet is driven to the input plus vdda (bootstrapped) removes the problem. We tried one with the same ports: a 6 um nfet_01v8_lvt, a 200 fF cap_mim_m3_1 boost capacitor charged to vdda during hold, a cascoded gate pull-down, and a 1 um pfet beside the nfet with a half-size pfet dummy. No oxide sees more than vdda, because the boost node only rises while the channel below it follows the input. In the same tracked transient it gives:

| corner | gate drive (V) | HD3 (dBFS) | top-plate load in hold (fF) |
|---|---|---|---|
| ss -40 C | 1.48 | -91.5 | 5.4 to 6.6 |
| ss 85 C | | -90.2 | |
| tt 27 C | 1.64 | -95.0 | 5.2 to 6.3 |
| ff 85 C | 1.79 | -98.2 | 5.3 to 6.0 |

Sampled once from hold at DC inputs at ss -40 C, its differential error is within 0.31 mV over the full scale (0.55 mV for the 12/12 gate), and the common mode lands 4.2 mV low because it has no nfet dummy. A full conversion frame with it has not been run. Because it changes the sampling circuit named in the specification, it needs a decision and a review before it replaces the gate.
