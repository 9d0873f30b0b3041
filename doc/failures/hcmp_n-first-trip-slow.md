# hcmp_n: load-dump first trip took 12 us at idle bias

## What failed
The plain positive-feedback comparator (diode and cross-coupled PMOS loads,
5 nA tail) let out fall 12 us (tt) after vinp crossed 0.970 V on the 9.1 mV/us load-dump
ramp; the target is 3 us at every corner.

## Cause
Before the falling trip the off latch node sits at vmax. After the trip it must fall
about 0.45 V to the diode level on some 30 fF, driven only by the imbalance current that the
slowly growing overdrive makes (a few nA); regeneration starts only near the diode level.

## Fix
A dv/dt boost. An NMOS in parallel with the tail has its source on a node s that a
3 pF cap_cmim couples to vinp; a fast fall drags s down and raises that current as
exp(ds/UT), up to Cb*dv/dt = 27 nA, while a 10 mV/ms droop adds 0.03 nA. With diode loads
cut to 2.5 um2 the trip now takes 2.5-2.7 us at tt, ss_cold and ff_hot.
