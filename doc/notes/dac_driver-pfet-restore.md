# DAC driver pfets too weak to restore held plates

## Problem

The first drivers had pfets twice as wide as their nfets. When C1 fell, the top plate dropped by about 0.46 V and dragged every plate held at vref down with it. The pfets, with only 1 V of gate drive at ss and -40 C, pulled the plates back too slowly. C2's bottom plate was still 12 mV low 3.4 ns after the step, and the top plate kept moving by 6 mV after that, far beyond a quarter LSB.

## Fix

The pfets are now four times as wide as their nfets, and the nfets were widened to about 5.7 Cu per micron (8 um for C1). The differential top-plate error 2 ns after the C1 step is now 0.22 mV at ss -40 C, 0.36 mV at tt and 0.37 mV at ff 85 C, against 0.49 mV for a quarter LSB, with the decoupled reference in the loop.
