# Preamp with common-mode-sensed bleeds slows the latch

## Failure

To raise the gain we cascoded the pair and gated the bleed sinks from mid, the midpoint of two long triode chains between the outputs, in place of the halves gated by their own and by the other output (note on preamp gain below 6 when hot). The gain reached 7.6 to 10 at ff, 85 C and 0.4 V, and no conductance on an output was negative. The comparator bench at ss then failed at both temperatures, with 8 to 34 decisions wrong or late where the preamp as built resolves every decision within 2.5 ns (`signoff sim signoff/newsar.toml comparator --corner ss -j 2`, 2026-12-24, scratch preamp).

## Cause

Three effects were seen in the waveforms of the ss, -40 C run.

- The first version put 48 um cascodes and 40 um bleed sinks on the outputs, and the unity-gain frequency fell from 340 to 140 MHz.
- The mid node is driven through about 0.5 Mohm a side into the gates of both sinks, so the common-mode loop is tens of nanoseconds slow. While the input common mode falls by 50 mV a decision, the output common mode wandered from 0.60 to 0.74 V and back to 0.58 V.
- The halves as built act as diodes for the common mode at every frequency. Without them the outputs have little common-mode conductance, and the latch's clock edge pulls them down by about 25 mV and cuts the differential input by about half. The latch, whose nfet inputs are barely on at ss and -40 C, then regenerates too slowly. The late decisions were the first of each pass at 0.9 V, right after two held decisions of the other sign.

A smaller cascode, a shorter triode chain and capacitors from the outputs to mid each helped with one effect, but the gain at ff, 85 C and 0.4 V fell below 6 before the comparator passed.

## Fix

The preamp is kept as built, so the comparator rows hold as before and the gain row stays open. The preamp bench keeps the net load conductance and its margin, so that any later load can be judged against the 30 % margin.
