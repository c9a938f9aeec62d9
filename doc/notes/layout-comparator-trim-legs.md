# Trim leg wiring loads the preamp outputs unequally

## Failure

With the first drawn preamp, the comparator bench on the extracted preamp and the schematic latch decided the first two decisions of each pass wrongly (the first decisions at 0.9 V common mode), in both settings of quiet. The run was the bench's own deck at ss and -40 C, run by hand with ngspice on 2026-12-25 with the extracted preamp in place of the schematic one.

## Cause

The 64 trim units were drawn lying down (14 um gates along the row) in an 8 by 8 array, with the legs spread as nested checkerboards. Every leg then ran along every row, and Magic gave leg5 252 fF of wiring and legs 0 to 4 together about 420 fF. A leg loads the output that its steering switch selects, so at code 32 outp carried leg5 and outn carried the other five legs. The same deck with the schematic preamp and these leg capacitances added by hand failed in the same way (3 wrong or late decisions), while legs loaded in proportion to their unit counts (140 fF on leg5, 136 fF on the others) passed at 3.60 ns.

## Fix

- The units stand turned (gate across the row), so a row of 16 units is about 37 um long instead of 150 um.
- Each leg fills rows of its own: two rows of leg5, one of leg4, and one row shared by leg3, leg2, leg1 and leg0 with one dummy. Leg5 lies farthest from the steering row.
- The balance unit left the array for a row of its own beside it, so that outn and its wiring stay out of the wide rows.

Magic now gives leg5 52.8 fF against 128.2 fF for legs 0 to 4 together. The same hand-run deck with leg capacitances of this size (54 and 130 fF) added to the schematic preamp gave 3.55 ns and no wrong decision, and with the extracted preamp and the schematic latch 2.99 ns (2026-12-25).
