# slcr: at ff_hot the switches' leakage drains CIN faster than the source fills it

## What failed
static at ff_hot, vS 0.5 V (signoff sim, the drawn comparators and reference extracted, the rest
schematic): after the first harvest packet the regulator's VIN pin draws 280 nA at vIN 0.235 V. The
source gives (0.5 - vIN) / 1 MOhm, 265 nA there, so CIN settles near 0.22 V, never reaches VMPP
(0.295 V) again, and no further packet fires. measure.py refuses the cycle ("vIN cannot recharge"),
and the harvest_corners, vo_low and vo_high rows at ff_hot have no figure. The same pin draws 7.8 nA
at tt, vS 0.5 V and 5.2 nA at tt, vS 0.15 V.

## Cause
Between packets MI stays on, so VIN reaches LXB through MI and the inductor's 5 Ohm, and MGB
(600 um of hv NMOS, off) leaks from LXB to ground. At ff, 70 C that leakage is a few hundred nA.

## Fix
Not made yet. MI would be turned on only from a packet's request to the end of its drain, which
takes a request phase in ctl before the energize (the energize waits for MI sensed on already).
The row stays on signoff/pending with this reason.
