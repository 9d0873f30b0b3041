# ref_na: PTAT pair with its well on vmax lost the operating point

## What failed
With the well of the P2 quad moved from its source (x) to vmax, the core current decayed to a fraction of its value after start-up instead of settling.

## Cause
The ptat voltage is only about 25 mV. The body effect of a well 25 mV above the source raises the threshold of P2 by a comparable amount and cancels most of it, so the loop ratio stays below one at every current.

## Fix
The P2 wells stay on x (own well, no body effect). The coupling of the pbias kick into x that first motivated the change was removed instead by a current-limited kick and a power-down clamp that holds x at vmax.
