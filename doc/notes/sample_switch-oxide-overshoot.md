# Oxide voltage above vdda at the phase edges

## Problem

The sample switch bench reports the largest gate-to-source, gate-to-drain or gate-to-well voltage in both input gates over the whole run. In the runs of 2026-12-24 (`signoff sim signoff/newsar.toml sample_switch`) it exceeds vdda by 0.09 to 0.12 V at every corner: 1.89 V at tt (vdda 1.8 V), 1.73 and 1.75 V at ss (1.62 V) and 2.10 V at ff (1.98 V). In steady tracking and hold every oxide is at or below vdda.

## Cause

The excess lasts a few tens of picoseconds at the edges of on, onb and charge. Channel charge and overlap coupling push the capacitor bottom, the start and follow nodes, the gate and the cascode node below ground by up to 0.1 V, against devices whose gates sit at vdda. The worst pairs at ff are the boost node against the upper node, the capacitor bottom against on, and the gate against the vdda gate of its cascode. The phase nets themselves ring past the rails too: onb reaches 2.03 V at ff.

## Attempts

Three remedies were tried on 2026-12-24 on scratch copies of the cell with the lvt refill device, each in the sample switch bench at ff (`signoff sim signoff/newsar.toml sample_switch --corner ff`), where the run before them gave 1.060. The bench was given extra prints of each oxide pair for these runs only.

| Change | Oxide ratio, -40 C | Oxide ratio, 85 C | HD3 at 85 C |
|---|---|---|---|
| none | 1.055 | 1.060 | -71.0 dBFS |
| 3 x 3 um MIM from the capacitor bottom to ground | 1.050 | 1.054 | -71.1 dBFS |
| 8 x 8 um MIM from the capacitor bottom to ground | 1.062 | 1.046 | -71.6 dBFS |
| kick capacitor 1.2 x 1.2 um instead of 2 x 2 um | 1.058 | 1.063 | -71.0 dBFS |

None was kept. The waveforms of the 85 C run with the 3 x 3 um capacitor show why. When on rises, the start pair joins the control node, which holds the kick capacitor's charge at about vdda, to the capacitor bottom before xin conducts. The bottom rises by 0.14 V, the boost node follows it to 0.12 V above vdda, and the upper node is still at ground, so the refill device and the top pfet see 2.09 V. Even with the capacitor the bottom still rose by 0.14 V there, and the larger one raised the figure at -40 C. At the hold edge the channel charge of the gate pull-down pushes the gate and the off node 0.1 V below ground against vdda gates, and none of the three changes touches that.

The CI run of 2026-12-24 on commit 256a6f7 gave 1.051 at tt, 1.068 at ss and 1.060 at ff, so the best figure stands at 1.068. A standard-vt refill device, tried for the boost charge leakage, would have given 1.073 (see that note).

## Status

Open, because no oxide may see more than vdda at any time, and listed in signoff/pending. Clearing it needs a change to the bootstrap sequence, not to a size: a clamp that holds the capacitor bottom at ground until the upper node has risen, or a start path that does not dump the control node into the bottom, together with a slower edge on the gate pull-down. Either changes the gate drive at every input, so the sampling HD3, the hold error and every model input would have to be run again.
