# Preamp gain below 6 when hot

## Problem

The preamp bench reads the smallest differential gain over an input common mode of 0.4 to 0.9 V. In the CI run of 2026-12-24 on commit 256a6f7 it gave 7.12 and 5.69 at tt (-40 C and 85 C), 7.84 and 6.64 at ss, and 6.26 and 4.48 at ff, against the specification's 6. Both misses are at 85 C and 0.4 V common mode. At the ff, 85 C, 1.62 V crossing it is 3.70.

## Cause

The cross-coupled bleed halves cancel their own transconductance, so only the small diode loads should set the gain. What is left is the output conductance of everything on the output nodes: the pair at its fixed length of 0.35 um, the four bleed halves at 0.35 um, the diode, and the trim steering devices. The pair's share grows when hot and at the low common mode, where its drains have the least room.

## Attempts

Three changes to the bleed halves (7 um by 0.35 um in the cell) were tried on 2026-12-24 in scratch copies, each with the preamp bench (`signoff sim signoff/newsar.toml preamp`). The table gives the smallest gain that each reached.

| Change | Smallest gain |
|---|---|
| bleed halves 14 um by 0.7 um | 5.33 |
| bleed halves 21 um by 1 um, with eight times the load on the outputs | 5.81 |
| bleed halves 14 um by 0.7 um and a 2 um diode | 5.55 |

None reached 6, and none was kept.

## Status

Open and listed in signoff/pending, with 5.81 as the best figure. The comparator rows that the preamp serves are met at every corner with the gain as it is (resolve time, noise and the converter's DC error). Longer bleed devices only move the loss to the pair, whose length the specification fixes. The remaining step is a cascode between the pair and the outputs. Its gate must hold the pair's drains between about 0.7 and 0.85 V at 0.4 V common mode at every corner, which needs its own bias that tracks the input common mode, and every comparator and converter row would have to be run again.
