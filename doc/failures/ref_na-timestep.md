# ref_na: transient stopped with 'timestep too small'

## What failed
Start-up runs stopped during the kick with 'timestep too small' on nodes vg1p, vmax and pbias, at ss, 0 C in particular; method=gear alone did not help.

## Cause
The default absolute current tolerance (1 pA) is of the order of the branch currents, so the truncation error control fails on nodes carrying a few hundred pA.

## Fix
The benches use method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 and a 0.5 us maximum step.
