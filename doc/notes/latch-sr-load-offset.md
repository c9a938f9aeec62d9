# SR latch load on the StrongARM outputs

## Failure

The first SR latch was a NAND pair driven straight from the StrongARM outputs. The gate capacitance that each output sees depends on the latch state, because one NAND pull-down stack is conducting and the other is not. The side that had fallen last carried the larger load, so the StrongARM leaned toward repeating its previous decision, and most of the alternating +1 mV and -1 mV decisions came out wrong at the typical corner.

## Fix

Two equal inverters buffer the StrongARM outputs, and a latch of two gates holds the decision (a NOR pair at first, a NAND pair since the latch took a pfet pair, see the note "Latch input pair at the preamp's low output common mode"). Both inverters see the same state in reset, so the load is symmetric in every cycle.
