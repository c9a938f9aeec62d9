# Preamp gain below 6 when hot

## Problem

The preamp bench reads the smallest differential gain over an input common mode of 0.4 to 0.9 V. In the CI run of 2026-12-24 on commit 256a6f7 it gave 7.12 and 5.69 at tt (-40 C and 85 C), 7.84 and 6.64 at ss, and 6.26 and 4.48 at ff, against the specification's 6. Both misses are at 85 C and 0.4 V common mode. At the ff, 85 C, 1.62 V crossing it is 3.70.

## Cause

The pair itself sets the limit. At ff, 85 C and 0.4 V the operating point of the pair device gives gm = 188 uS and gds = 32 uS, an intrinsic gain of 5.8, so no load on the pair's drain can reach 6. The drain has only 0.25 V of room there (tail node 0.84 V, outputs 0.59 V), and the length of 0.35 um is fixed by the specification. At 0.9 V common mode the same device has 0.65 V of room and gds = 16 uS.

The loads are not the limit. The cross-coupled bleed halves cancel their own transconductance, and with them the net conductance of an output is 42 uS at ff, 85 C and 0.4 V, of which 32 uS is the pair.

## Load margin as built

The preamp bench now prints the net differential conductance of an output (g_net, from a differential test current with the input held) and the margin g_net / (g_net + gm_cross), where gm_cross is the transconductance of the stronger cross-gated bleed half, the only negative term on the node. At ss and -40 C the stage as built gives g_net = 17.4 uS and a margin of 0.170 at 0.4 V, and g_net = 10.8 uS and a margin of 0.138 at 0.9 V (`signoff sim signoff/newsar.toml preamp --corner ss --at temp=-40 --out build/runs/pb1`, commit b940134's parent with the new bench). The plan asks for at least 0.3, so the present loads miss the margin row as well as the gain row. Any gain taken from the halves would lower the margin further.

## Attempts

The first three changed the bleed halves (7 um by 0.35 um in the cell), each with the preamp bench (`signoff sim signoff/newsar.toml preamp`) on 2026-12-24 in scratch copies.

| Change | Smallest gain |
|---|---|
| bleed halves 14 um by 0.7 um | 5.33 |
| bleed halves 21 um by 1 um, with eight times the load on the outputs | 5.81 |
| bleed halves 14 um by 0.7 um and a 2 um diode | 5.55 |

Longer bleed devices only move the loss to the pair, as the cause above shows.

The next three cascoded the pair and replaced the cross-gated halves with bleed sinks gated from mid, the midpoint of two chains of triode nfets (0.42 um by 7.4 um, gates at vdda) between the outputs. mid does not move with a differential signal, so the sinks load the outputs with their output conductance alone and no conductance on the node is negative. The cascode gate is one pfet_01v8_lvt diode below the tail node, fed by a 1 um by 1 um nbias sink, so it follows the input common mode and the pair's threshold. Gains were taken from scratch ngspice decks built from the corner headers that signoff writes, at 0.4, 0.65 and 0.9 V, tt, ss and ff, -40 C and 85 C. The comparator was run with `signoff sim signoff/newsar.toml comparator --corner ss -j 2` or the same deck with the scratch preamp. The port list was unchanged in each.

| Change | Smallest gain (scratch) | Comparator at ss, 1 mV, limit 4 ns |
|---|---|---|
| cascode 48 um by 0.5 um, bleed sinks 40 um by 0.5 um, four triode devices a side, diode 0.42 um by 4 um | 10.06 (ff, 85 C, 0.4 V) | 34 decisions wrong or late at -40 C and 12 at 85 C (`--out build/runs/comp1`) |
| cascode 20 um by 0.35 um, bleed sinks 14 um by 0.35 um, a fixed nbias sink of 4.8 um by 1 um on each pair drain to lower the cascode current | 7.59 (ff, 85 C, 0.4 V) | 25 wrong or late at -40 C and 18 at 85 C (`--out build/runs/comp2`) |
| as above with one triode device a side and bleed sinks 10 um by 0.5 um, for a faster common-mode loop and a higher output common mode | 4.94 (ff, 85 C, 0.4 V) | 7 wrong or late at -40 C, 3.40 ns at 85 C (scratch deck) |

With the second change comparator_noise fell to 0.191, 0.149 and 0.296 mV at tt, ss and ff in conversion and to 0.134, 0.103 and 0.202 mV in the quiet setting (`signoff sim signoff/newsar.toml comparator_noise --corner tt,ss,ff -j 2 --out build/runs/noise2`), against 0.22 and 0.38 mV (ss, ff) in conversion as built. None of the three was kept, because each breaks comparator_resolve (note on the preamp with common-mode-sensed bleeds).

## Status

Open, with 5.81 as the best figure that keeps every comparator row. The gain of 6 at ff, 85 C and 0.4 V needs a cascode, and the cascode needs about 0.4 V of drain room for two devices in moderate inversion (Vdsat about 0.19 V each at 19 uA), where the pair leaves 0.27 to 0.29 V. The room grows only if the outputs sit lower when hot, while the latch at ss and -40 C needs them at about 0.665 V or more and stiff against its kickback. The remaining steps are a cascode whose loads keep the high-frequency common-mode conductance of the bleed halves without their negative differential term, or a lower output common mode together with a latch that resolves from it at ss and -40 C.
