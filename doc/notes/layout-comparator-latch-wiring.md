# Latch too weak for its drawn wiring

## Failure

The drawn latch, extracted with capacitance only, makes no correct decision within the phase in the comparator bench at ss, with the schematic preamp as well as with the drawn one. The first run was `signoff sim` of the comparator bench at ss with a scratch copy of the comparator configuration that left the preamp schematic (build/runs/comparator_ss_latch, 2026-12-25): 44 wrong or late decisions at -40 C and at 85 C.

## Cause

Two causes were found, one after the other.

- The first wiring ran every net to trunks on the right of the rows. The clock then coupled 1.85 fF into outa and 0.44 fF into outb, and dropa and dropb saw 4.2 fF and 0.7 fF from the opposite outputs. At the clock edge that alone moves outa against outb by tens of millivolts, against a few millivolts from a 1 mV input.
- The latch has almost no margin for any wiring. Its pair is near threshold at the preamp's low output common mode, so the pair current alone discharges the drop and output nodes. The bench's deck, run by hand on the schematic with capacitors added, gave 3.09 ns with none, 4.0 ns with 2 fF on each output and 8 wrong or late decisions with 5 fF (ss, -40 C, 2026-12-25). The drawn latch has about 10.5 fF on each output and 9.6 fF on each drop node.

## Fix

- The latch is drawn mirrored about its centre line with outa and outb (and every a and b net) exchanged, wiring included, and outa and outb cross the axis by exchanging tracks. The extracted coupling of the clock into outa and outb now differs by 0.03 fF, and the outputs went from 18 to 25 fF to about 10.5 fF. This is kept.
- Enlarging the latch was tried and dropped. With the pair six 4 um units a side, the tail four 6 um units, and the inverters, SR latch and equaliser logic two to six times their size, the extracted latch with the schematic preamp resolved in 3.1 to 4.2 ns at ss and -40 C with one wrong decision (hand-run deck), and both extracted cells gave 3.70 ns in the conversion setting at -40 C (build/runs/comparator_ss_a). The schematic of that latch, however, decided every conversion decision wrongly at ss and 85 C (build/runs/comparator_ss_sch2): at the clock edge the large pair kicked the preamp outputs by about 7 mV against the input's 5 mV. A pair three times the first size with the equaliser logic doubled also failed on the extracted cells (build/runs/cmp_ext4).

The row was then met by a new latch with a pfet pair, drawn with short output and drop nodes: 3.27 ns at -40 C and 1.71 ns at 85 C at ss on the extracted preamp and latch (build/runs/cmp_p6, 2026-12-25). The design, the drawing and every attempt are in the note "Latch input pair at the preamp's low output common mode".
