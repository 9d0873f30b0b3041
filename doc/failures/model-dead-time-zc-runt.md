# model: a zero-current runt in a dead time broke ctl's drain latch

## What failed
At the first harvest packet the model hung: ctl's drain and re-arm latches toggled every 50 ps
and the power stage restarted its drain phase each time.

## Cause
MGB opened 50 ps before MB closed (the logic's gates), so for 50 ps no conduction phase was
running. The power stage took that gap as no current in MI and raised zc, which reached the logic
as a 50 ps pulse; the re-arm latch was set and the drain latch reset by a pulse shorter than two of
their gate delays, and both oscillated. In the transistors MI carries the inductor's current on
through the dead time (through the body diodes of MB and MOB), so zc stays low.

## Fix
The power stage keeps L's current through a dead time (no phase, damper off) and zc reads that
current through the sensed switch, so it stays low until the drain's plan reaches the trip. The
crossing times come from the plan, interpolated between its 5 ns steps.
