# Start-up kick left on at ff, 85 C with high resistors

## Failure

At the ff_passives_high crossing (ff, 1.98 V, 85 C, high resistors and capacitors) the preamp tail current was at 0.895 of its later value 1 us after a 1 us supply ramp, and still rising 30 us later. The beta multiplier itself had settled within 1 us. The kick node sat at 0.58 V and crept upwards, so the kick device stayed partly on and kept pulling pbias down.

## Cause

With the high resistor corner the reference runs at a low nbias (0.61 V). The sense device, 2 um by 1 um with nbias on its gate, then only just balances the two series pull-ups, which leaves the kick node near the kick device's threshold at 85 C.

## Fix

The sense device is 6 um by 1 um. The kick node is now pulled low at every crossing, and the start-up bench gives 1.00 at the three sign-off corners and at all five crossings after both the 1 us and the 100 us ramp (`signoff sim signoff/newsar.toml startup` and `signoff sim benches/crossings.toml startup --corner CROSSING`, 2026-12-24). The settled tail current at tt, ss and ff is unchanged to five digits.

Two earlier changes were tried at the same crossing and rejected. A wider kick device (1 um) held the current 10 % high after both ramps, and a weaker sense device left the kick on at four times the current.

The converter's analog and reference power at tt fell from 0.136 mW in the CI run of commit 256a6f7 to 0.123 mW in the CI run of commit 29d6a72. The sense device is the only analog change between those commits. The start-up bench's settled tail current at tt did not change, and which branch carried the difference has not been traced.
