# hcmp_n: gate-coupled boost bought too little current

## What failed
The first dv/dt boost coupled vinp into the gate of a PMOS mirror feeding an
extra tail; the first trip still took 3.3-3.6 us and the boost's standing current used
3 nA of the 10 nA budget.

## Cause
A gate-coupled subthreshold device raises its current only as exp(dv/nUT); the
61 mV that vinp falls before the trip gives about 8 times the standing current, so a useful
boost needs a large standing current.

## Fix
Couple vinp into the source of an NMOS tail device instead (exp(dv/UT), about 30 times
over the same fall, capped by Cb*dv/dt), with a standing current of 0.6 ib.
