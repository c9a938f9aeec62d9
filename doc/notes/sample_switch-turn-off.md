# Boost capacitor dragged below ground at the start of hold

## Problem

In the first version of the boosted gate the control node of the top pfet was raised only by a pfet from vdda, or by a pfet from the boost node whose gate is the upper node. In runs of benches/sample_switch.sp at tt on 2026-12-24, with the input at 0.425 V, the gate fell to ground as intended, but the boost node fell from 2.0 to 1.04 V and the capacitor bottom reached -0.52 V within 0.2 ns. The bottom junctions then conducted, the capacitor lost charge, and in one version it never recovered: the control node stayed near ground through the whole hold, the top pfet stayed on, and the boost node settled at 1.13 V against the 1.8 V it should reach. The oxide figure read 2.11 V at vdda = 1.8 V.

## Cause

Between the hold edge and the charge phase the capacitor floats. The follow pair (gates on the boost side) holds the control node at the input until the gate has already fallen, so the top pfet is still on while the cascode pull-down discharges the gate. The pull-down current then comes out of the floating capacitor, and since the capacitor bottom has only a few femtofarads of junction to ground, the whole capacitor moves down instead of giving up charge. The upper node moves with it, so the pfet that should raise the control node never sees its gate fall.

## Fix

- A 2 x 2 um cap_mim_m3_1 from onb to the control node kicks it up by most of vdda at the hold edge, which turns the top pfet off before the gate pull-down acts.
- The top pfet (0.5/0.15 um) and the control pull-up from the boost node (0.42/1 um) are kept small, so the start pair wins at the track edge and the kick only has a few femtofarads to move.
- The upper node is tied to the capacitor bottom through a cascode pair on onb, so xin is off before charge grounds the bottom plate.
- The gate pull-down device on onb is 0.5 um, because its channel charge pushed the gate 0.11 V below ground as onb fell.

With these the capacitor bottom stays above -0.1 V at every edge and the boost node is back at vdda within one 9.62 ns hold at every corner.

The later bootstrap sequence of the note on oxide voltage above vdda makes the kick 1.5 x 1.5 um, raises control with a 1/0.35 um pfet, and drives the gate pull-down from onb through two inverters.
