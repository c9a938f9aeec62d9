# Preamp gain below 6 when hot

## Problem

The preamp bench reads the smallest differential gain over an input common mode of 0.4 to 0.9 V. In the CI run of 2026-12-24 on commit 256a6f7 it gave 7.12 and 5.69 at tt (-40 C and 85 C), 7.84 and 6.64 at ss, and 6.26 and 4.48 at ff, against the specification's 6. Both misses are at 85 C and 0.4 V common mode. At the ff, 85 C, 1.62 V crossing it is 3.70.

## Cause

The pair itself sets the limit. At ff, 85 C and 0.4 V the operating point of the pair device gives gm = 188 uS and gds = 32 uS, an intrinsic gain of 5.8, so no load on the pair's drain can reach 6. The drain has only 0.25 V of room there (tail node 0.84 V, outputs 0.59 V), and the length of 0.35 um is fixed by the specification. At 0.9 V common mode the same device has 0.65 V of room and gds = 16 uS.

The loads are not the limit. The cross-coupled bleed halves cancel their own transconductance, and with them the net conductance of an output is 42 uS at ff, 85 C and 0.4 V, of which 32 uS is the pair.

## Load margin as built

The preamp bench now prints the net differential conductance of an output (g_net, from a differential test current with the input held) and the margin g_net / (g_net + gm_cross), where gm_cross is the transconductance of the stronger cross-gated bleed half, the only negative term on the node. At ss and -40 C the stage as built gives g_net = 17.4 uS and a margin of 0.170 at 0.4 V, and g_net = 10.8 uS and a margin of 0.138 at 0.9 V (`signoff sim signoff/newsar.toml preamp --corner ss --at temp=-40 --out build/runs/pb1`, commit b940134's parent with the new bench). The plan asks for at least 0.3, so the present loads miss the margin row as well as the gain row. In the four mismatch samples of the row the margin falls to 0.048, 0.055, 0.064 and 0.085, and g_net at 0.9 V to 6.5 to 8.2 uS (`signoff sim signoff/newsar.toml preamp --corner ss -j 2 --out build/runs/pre_ss`, 2026-12-24, commit 2fd61c9). Any gain taken from the halves would lower the margin further.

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

The attempts in the next table, on 2026-12-24, tried the levers that remained. Each was run in scratch ngspice decks built from the corner headers that signoff writes, with the preamp bench less its trim sweep, at tt, ss and ff and both temperature ends, and with the comparator bench as it stands where a version reached the gain.

| Change | Smallest gain, ff, 85 C, 0.4 V | Other figures |
|---|---|---|
| pair 24 um and 48 um by 0.35 um, wells at vdda | 4.30 and 3.85 | at 0.9 V the gain rises from 7.42 to 7.92 and 8.28, but the wider pair lowers the tail node from 0.84 to 0.80 and 0.76 V at 0.4 V, and gds rises from 32 to 43 and 58 uS |
| pair 12, 24 and 48 um with the wells at the tail node | 1.24, 0.81 and 0.49 | the tail node falls to 0.72, 0.67 and 0.64 V and the pair leaves saturation |
| cascode 12 um by 0.35 um carrying the whole side current, halves as built, gate held 0.5 to 0.75 V below the tail node by a voltage source (a bound, not a circuit) | 4.31 (0.7 V below the tail) | at the same drop ss, -40 C and 0.4 V gave 2.08, so no one drop serves both corners |
| cascode 24 um by 0.35 um, an 8 um by 1 um nbias sink on each pair drain, halves 3.5 um by 0.35 um, gate one 4 um by 1 um pfet_01v8_lvt diode below the tail node | 7.71 | at ss, -40 C and 0.9 V the fixed sinks took the whole side current, the outputs fell to 0.05 V, the gain was 5.37 at 0.9 V and 76 at 0.85 V, next to latching, and sinks of 3 to 5 um kept ss but gave 4.13 to 5.08 at ff |
| as above with the sinks mirrored from a replica of the tail and pair, cascode 36 um, three load variants | 5.86, 6.35 and 6.73 | margin 0.325 to 0.386 at ss, -40 C, but the comparator bench failed at ss in each (note on the cascoded preamp with drain sinks) |

The wells stay at vdda, which is already the connection that gives the most room at 0.4 V. A wider pair helps only near 0.9 V. The cascode reaches the gain only when part of the side current leaves at the pair drains, and that is what breaks the comparator.

## Status

Open. The preamp is kept as built, so the comparator and converter rows hold. The best figure as built is 4.48 at ff, 85 C and 0.4 V (the bench run below). The best figure that keeps every comparator row is 5.81 (the second attempt). Scratch versions reached 6.35 to 10.06 with a cascode, and each failed comparator_resolve at ss.

| Corner | Smallest gain, -40 C | Smallest gain, 85 C | Margin, -40 C |
|---|---|---|---|
| tt | 7.12 | 5.69 | 0.149 |
| ss | 7.84 | 6.64 | 0.138 |
| ff | 6.33 | 4.48 | 0.161 |

These come from `signoff sim signoff/newsar.toml preamp --corner tt,ss,ff -j 2 --out build/runs/pre_base` on 2026-12-24, at commit 2fd61c9 (the merge of main into this branch).

The gain of 6 at ff, 85 C and 0.4 V and the margin of 0.3 at ss and -40 C pull against each other and against the latch.

- The gain needs a cascode, and the cascode needs about 0.1 V more drain room at ff, 85 C and 0.4 V than the pair leaves. The room comes only from lower outputs or from less current in the cascode.
- The margin needs the cross-gated halves at about a third of their present transconductance or less, so they must carry less current or run in stronger inversion. Less current lowers the output common mode at ss and -40 C, and stronger inversion raises it at ff and 85 C.
- The latch needs the outputs at about 0.665 V at ss and -40 C, stiff against its kickback, and the preamp must recover from the common-mode return within the two sampling cycles.

A wider latch is no way out, because it kicks harder (note on the cascoded preamp with drain sinks). The next step would keep the common-mode conductance of the halves from a device that has no differential transconductance at all, such as sinks gated from a fast common-mode sense, together with the replica-mirrored drain sinks and a cascode bias that does not load the tail node. The common-mode-sensed bleeds tried so far were too slow (note on the preamp with common-mode-sensed bleeds).
