# hcmp_n: hysteresis and swing grew at the 250 nA burst bias

## What failed
With a W/L 0.6 input pair the hysteresis reached 29 mV at ib 250 nA (limit
26 mV), and with W/L 1 diode loads the latch nodes swung 0.8 V at ss_cold, 0 C.

## Cause
At 125 nA a side the narrow pair leaves weak inversion, so the trip nUT*ln(1.38)
grows; the hv PMOS loads at 0 C need 0.82 V VSG at that current.

## Fix
Input pair W/L 5/3 (3.3 a side, still 30 um2) and loads W/L 2.5/1: hysteresis
22-25 mV at 250 nA over the corners, swing 0.76 V at ss_cold.
