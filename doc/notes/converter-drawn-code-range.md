# Code range lost at ff with the drawn front end

## Failure

With the switch, preamp, latch and bias drawn and extracted, the converter at ff converts -0.95 V to code 0 and +0.95 V to code 1023, outside the code range rows (at least 1 and at most 1022). At tt and ss the codes are 3 and 1021, and 7 and 1017 (converter bench in the `make test` run of commit 7e090e1, 2026-12-25).

## Cause

The code of a full-scale input grows with the fixed top-plate capacitance Cp, and the code range holds only up to about 3.5 Cu. Cp at ff was 3.43 Cu with the array alone drawn, 3.91 Cu with the sampling switch drawn as well, and 4.93 Cu with the comparator and bias drawn too (4.01 Cu at tt, 3.18 Cu at ss).

- The drawn input gate loads each top plate with 12.8 to 13.4 fF instead of 5.6 to 6.1 fF, from its wiring and the larger junctions of the generator's devices (note on the drawn sampling switch).
- Each preamp input carries about 13.5 fF of wiring. Of that, 4.3 fF couples inp to inn, which the differential signal sees twice, and about 2.3 fF couples the input to the preamp's own outputs, where the pair's gain multiplies it (note on the drawn comparator).

## Fix

None yet. The next steps, in order of yield, are shorter gate wiring of the preamp's input pair kept away from the other input and the outputs, the top-plate junctions of the input gate (a two-finger device with a shared drain on the top-plate side), and only then a smaller calibration gate, which the slow corner's precharge limits (note on calibration gate settling).
