# Cascoded preamp with drain sinks misses the comparator rows

## Failure

We cascoded the pair and took part of the side current out of the pair drains with nfet sinks, so that the cascodes and the bleed halves carry less current. The outputs then sit lower at ff and 85 C, which gives the cascode the drain room it lacks at 0.4 V common mode, and the halves' transconductance falls, which raises the load margin. The second version below met the gain and the margin at all six corner and temperature points in scratch decks, but every version failed the comparator bench at ss.

The common parts were a pfet_01v8_lvt cascode of 36 um by 0.35 um on each pair drain, and five nfet sinks of 0.5 um by 2 um on each pair drain. The sinks are mirrored from a replica of the tail and pair (a 10 um by 1 um tail unit, two 1.5 um by 0.35 um devices gated by inp and inn, a 4.5 um by 0.35 um cascode, into a 1 um by 2 um nfet diode), so that they take about 0.6 of the side current as the tail current moves with the common mode. The cascode gate is one 4 um by 1 um pfet_01v8_lvt diode below a tail node, fed by a 1 um by 1 um nbias sink.

| Version | Smallest gain, ff, 85 C | Margin, ss, -40 C | Comparator, ss, -40 C | Comparator, ss, 85 C |
|---|---|---|---|---|
| gate diode on the tail node, halves 2 um by 0.35 um, diode 1 um by 1 um | 5.86 | 0.325 | 4 wrong or late | 1.91 ns |
| gate diode on the replica tail, otherwise as above | 6.35 | 0.369 | 38 wrong or late | 9 wrong or late |
| as above with halves of 1.5 um by 0.15 um and a diode of 0.6 um by 1 um | 6.73 | 0.386 | 5 wrong or late | 19 wrong or late |

The preamp as built gives 2.81 ns and 1.77 ns on the same scratch comparator deck. The gains of the second version were 20.7 and 6.90 at tt (-40 C and 85 C), 13.8 and 6.39 at ss, and 19.9 and 6.35 at ff. All figures come from scratch ngspice decks built from the corner headers that signoff writes, with the preamp bench less its trim sweep and the comparator bench as it stands, on 2026-12-24.

## Cause

Three effects were seen, the first in the waveforms of the ss, -40 C run and the others in the operating points and waveforms of the later versions.

- When the input common mode returns from 0.4 to 0.9 V, the tail node must rise by about 0.4 V, and the pair carries almost no current for a few nanoseconds. The sinks keep pulling, so the pair drains fall and the cascodes turn off. With the gate diode on the tail node, that diode also draws the tail current to recharge the cascode gates. The outputs fell to 0.41 V and needed about 20 ns to recover, against a 45 mV dip and 2 ns as built. The wrong decisions were the first two after the return.
- The halves carry only about a third of the side current, and the sinks do not follow the tail current exactly (the trim legs not at all). At ss, -40 C and 0.9 V the output common mode fell to 0.59 to 0.64 V, below the 0.665 V or so that the latch needs there. In the second version the latch did not decide at all through the first pass, so its equaliser never cleared the outputs, and they kept 31 mV of the previous sign after the input changed.
- The net conductance at 0.9 V was 2.5 to 6 uS at ss and -40 C, against 10.8 uS as built. In the third version the fast decisions at ss and 85 C came out wrong in conversion and right with the quiet capacitors in, which points to latch kickback that a small conductance leaves on the outputs.

A scratch copy of the latch with input devices and a tail device of 8 um instead of 4 um resolved the preamp as built in 1.86 ns at -40 C and 1.40 ns at 85 C, but gave 16 and 7 wrong or late decisions at ss and -40 C with the second and third versions, and 22 with each at 85 C. The wider latch kicks harder, so the failures follow the stiffness of the outputs more than their common-mode level.

Raising the output common mode (narrower or shorter halves, fewer sinks) or the net conductance (a larger diode) brought the smallest gain at ff and 85 C, or at ss and 85 C, back below 6.

## Fix

The preamp is kept as built. The replica-mirrored sinks hold their share of the current well enough for the DC point, so a later attempt can reuse them. That attempt needs a cascode bias that does not draw on the tail when the common mode steps, and outputs about as stiff for the common mode as the halves make them now (about 160 uS at ss and -40 C), which the margin row does not allow with the halves alone.
