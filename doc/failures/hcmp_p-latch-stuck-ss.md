# hcmp_p: output latch stuck between states at ss_cold

## What failed
At ss_cold, 0 C the output node o1 stayed at 0.42 V with vinp above vinn, and out read wrong.

## Cause
The NMOS pull-downs of the output latch were sized about like the diode loads, so at the
diode-level gate voltage they carried about the same current as the latch's current limit
and could not pull o2 or o1 through.

## Fix
Pull-downs at 4-9 times the diode W/L, latch limit 0.5 ib; the latch flips at every corner.
