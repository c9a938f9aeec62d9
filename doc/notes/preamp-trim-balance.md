# Trim legs as single wide devices

## Failure

Drawing each trim leg as one device of width 2^k units, instead of 2^k unit devices, put a systematic offset of about 0.6 mV at code 32. The narrow LSB devices carry more current per width than the wide MSB leg, so the two sides no longer balanced, and the comparator read every +1 mV input as negative at ff, 85 C.

## Fix

Every leg is built from repeated unit devices of the same width and length, plus one always-on unit into outn. The sides then balance by construction at code 32.
