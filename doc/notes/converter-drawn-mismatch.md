# Calibration fault at one mismatch sample with the drawn front end

## Failure

With the switch, preamp, latch and bias drawn and extracted, the converter's second mismatch sample at tt raised cal_fault and converted 36.2 LSB off. The trim search stopped at code 31, the offset frames stored 11.4 LSB of offset, and the sub-DAC frames overflowed the divider (a sub unit of 4.0 against 0.69). The other four samples gave 0.50 to 1.15 LSB, and the third trimmed at code 60 of 63 (converter bench in the `make test` run of commit 7e090e1, 2026-12-25). With the schematic comparator the five samples gave 0.66 to 1.06 LSB.

## Cause

Not found yet. Two observations point at the comparator's offset under mismatch.

- The extracted netlists hold more devices than the schematics (the drawn units and the dummies), so each fixed-seed sample draws other mismatch than before, and the samples cannot be compared one for one.
- In the preamp bench on the extracted preamp, three of the four mismatch samples at ss and -40 C have a negative net load margin, so the stage latches there. The pfet-input latch now has no clocked tail, and its offset under mismatch has not been measured.

## Fix

None yet. The comparator's offset over mismatch samples in both preamp settings is to be measured first, against the trim range of 30 mV.
