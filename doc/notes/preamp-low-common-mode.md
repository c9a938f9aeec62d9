# Preamp pair in triode at 0.4 V common mode

## Failure

With the pair wells tied to the tail node, the tail sat only one Vsg above the input. At 0.4 V common mode and ff, 85 C, Vsg is about 0.35 V, so the pair drains had almost no room above the load gate voltage. The pair went into triode and the gain fell below 1. Lvt loads lowered the output common mode enough, but then the StrongARM's nfet inputs were barely on and a decision took longer than a clock phase.

## Fix

The pair wells are tied to vdda. At low common mode the reverse body bias lifts the tail node by 0.1 to 0.15 V, and near 0.9 V, where headroom is short, the bias is small. The loads are regular nfets again, which keeps the latch inputs near 0.6 V. The gain at ff, 85 C, 0.4 V is still below 6 (see the preamp testbench) and needs more work.
