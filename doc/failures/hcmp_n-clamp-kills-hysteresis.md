# hcmp_n: clamping the latch swing removed the hysteresis

## What failed
To shorten the 0.45 V swing of the off latch node, a PMOS clamp biased from a
replica held that node near the diode level; both trips then sat at +3.9 mV (no hysteresis).

## Cause
The clamp's conductance loads the off node and drops the gain of the cross-coupled
loop below one, so the latch no longer regenerates; a weaker clamp that keeps the
hysteresis lets the node swing 0.3 V again and saves nothing.

## Fix
Clamp removed; the off node swings to vmax and the speed comes from the dv/dt boost.
A later clamp, held about 4 nUT above the diode level by a two-diode reference and with its
current returned into the tail, keeps the hysteresis once the cross-coupled ratio is raised
(hcmp_n-burst-slow-ramp.md, hcmp_n-clamp-trip-shift.md).
