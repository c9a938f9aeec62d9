# Sample switch parasitic on the top plate

## Problem

The half-size dummies are on whenever the sampling gates are off, so during every conversion their channel capacitance hangs on the top plate. The pfet dummy is the larger part because pfet_01v8_lvt needs L = 0.35 um. One input gate (12/12 um) and one calibration gate (4/4 um) together loaded each top plate with 44 to 65 fF in hold, which already exceeded the 50 fF then allowed for all of Cp. The load also depends on the top-plate voltage, because each dummy's channel forms or vanishes as the top plate crosses its threshold, and that nonlinearity appears as distortion of the converted code.

Those figures came from a scratch deck of the first cut, 1 MHz AC at the top plate with both gates off, which was not kept; its table is dropped.

## Fix

The calibration instances were first sized down to 4/4 um, because they only sample a constant 0.9 V. With one-cycle precharge in calibration frames that gate did not settle at the slow corner, and it is now an 8/8 um gate in its own cell, cal_switch (see the note on calibration gate settling). Dropping the dummies would roughly halve the load, because the differential top plates cancel most of the injected charge anyway, but that departs from the sampling circuit in the specification.

The boosted input gate (see the distortion note) needs only a 2/1 um gate with its half-size dummies. Its load on each top plate in hold is 5.6 to 6.1 fF over 0.42 to 1.4 V at tt, ss and ff, and the 8/8 um calibration gate reads 34 fF at -40 C and 27 C and 65 to 67 fF at 85 C, most of it there the forward current of its pfet's drain junction (sample_switch bench in the CI run of 2026-12-24 on a clean clone of commit 16c7e6a). The converter bench prints the whole top-plate parasitic: 2.15 to 3.42 Cu over ss, tt and ff in the same run, inside the 3.5 Cu that the code range allows.

## Drawn blocks

Drawn and extracted, the input gate loads each top plate with 12.8 to 13.4 fF at ss instead of 5.6 to 6.1 fF, from its wiring and the larger junctions that the kit's generator draws (sample switch bench on the extracted switch, 2026-12-25, note on the drawn sampling switch). With the switch drawn the converter's Cp at ff rose from 3.43 to 3.91 Cu, and with the preamp, latch and bias drawn as well to 4.93 Cu, beyond the 3.5 Cu that the code range allows (converter bench at ff, 2026-12-25, note on the drawn comparator).
