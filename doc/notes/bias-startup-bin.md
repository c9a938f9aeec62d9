# Start-up pull-up in a bad model bin

## Failure

The start-up pull-up was one pfet_01v8 of 0.42 um by 20 um. At ss that model bin (L 8 to 20 um, W 0.42 to 0.55 um) has a negative Pclm, which ngspice rejects, so every analysis at the slow corner failed.

## Fix

The pull-up is two 0.42 um by 4 um pfets in series, which sit in a bin that is valid at every corner and give the same weak current.
