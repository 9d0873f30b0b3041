# slcr: at ff_hot the VIN pin drained CIN faster than the source fills it

## What failed
static at ff_hot, vS 0.5 V (signoff sim, the drawn comparators and reference extracted, the rest
schematic): after the first harvest packet the regulator's VIN pin drew 280 nA at vIN 0.235 V. The
source gives (0.5 - vIN) / 1 MOhm, 265 nA there, so CIN settled near 0.22 V, never reached VMPP
(0.295 V) again, and no further packet fired. measure.py refused the cycle ("vIN cannot recharge"),
and the harvest_corners, vo_low and vo_high rows at ff_hot had no figure.

## Cause
First put down to MI staying on between packets and MGB's off-leakage behind it; a look at the
switches alone showed MGB leaking 1.1 nA there. The current went into zcd's disabled harvest front
end: its hv protectors stayed on and VIN leaked through a clamped lv diode (zcd-vin-leakage.md).

## Fix
The protectors' gates follow the front end's enable. The same static run at ff_hot, vS 0.5 V then
gave vo 0.9697 to 1.0238 V and 98.1 % of the source's maximum, and its four mismatch samples
0.9657 to 1.0260 V and 97.0 to 98.4 % (signoff sim, comparators and reference extracted, the rest
schematic, 432 to 499 s of CPU a run).
