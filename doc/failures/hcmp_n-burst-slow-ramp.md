# hcmp_n: burst delay on a 9 mV/us ramp is 1 us (open)

## What failed
At ib 250 nA, ss_cold, out follows a 1 mV/ns input ramp within 73 ns
(falling) and 252 ns (rising), but a 9.1 mV/us ramp takes 0.89 us (falling) and 1.02 us
(rising) against 0.3 us.

## Cause
0.3 us of a 9.1 mV/us ramp is 2.7 mV of overdrive. The off latch node must still
fall about 0.6 V on 30 fF; the imbalance current that 2.7 mV makes at 250 nA moves about
3 fC in that time, against some 20 fC needed. The boost adds only Cb*dv/dt = 27 nA.

## Fix
Open. Attempts: wide short loads (less swing, more charge: no gain), a swing clamp
(kills the hysteresis), a stronger output latch (fast ramps now meet 0.3 us). The loop
needs either a larger burst bias or a preamplifier ahead of the latch.
