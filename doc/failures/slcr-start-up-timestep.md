# slcr: time step too small as bias_ok rises

## What failed
Every whole-circuit run stopped at 177 us (tt) with 'timestep too small, trouble with node vmax',
as the bias_ok detector began to switch.

## Cause
The reference and its detector run on nanoamps and tens of fA of leakage, far under the default
absolute current tolerance of 1 pA, and the Newton iteration did not settle there. The default gmin
of 1 pS on each of about 4800 nodes also adds nanoamps of false supply current.

## Fix
The whole-circuit benches set abstol=1e-14 and gmin=1e-15. The run time did not change measurably
(97 s against 110 s for the first 100 us).
