# dly_eb: idle current 1.6 nA

## What failed
With start low, the cell drew 1.6 nA from VOUTC at tt (limit 0.05 nA).

## Cause
The NMOS mirror that pulls gp (L 1 um, W 4 um, gate at 0 while idle) had gp at VOUTC across it;
lv NMOS at L 1 um leak about 220 pA/um.

## Fix
A switch in series with the mirror, off while idle (now an hv device above the cascode). Idle
current 41 pA at tt.
