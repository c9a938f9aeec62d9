# Preamp bleed sinks biased from nbias

## Failure

The first preamp took its bleed sinks from nbias, a mirror of the reference current, with the diodes left to carry one sixth of the pair current. The tail current falls by 5 % (typical) to 17 % (ss, 1.62 V, -40 C) as the input common mode rises from 0.6 to 0.9 V, while the fixed sinks keep their current. The whole loss then came out of the diodes, which were left with almost nothing at 0.9 V, so the gain and the output common mode moved with every tail change.

## Fix

Each side now bleeds through two equal halves, one gated by its own output and one by the other output. For a differential signal their transconductances cancel and only the small diode sets the gain. For the common mode both halves act as diodes, so their share of the current follows the tail whatever its headroom. Only the trim legs still run from nbias, and they steer a constant total between the sides.
