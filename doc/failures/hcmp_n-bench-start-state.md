# hcmp_n: bench read a start-up transient as the rising trip

## What failed
At ff_hot the bench printed trip_rise_mv = 20 mV, the top of its ramp.

## Cause
The transient started from an operating point that left the output latch between
its states; out rose in the first millisecond, and the rising-edge measure took that edge.

## Fix
Every edge measure now skips the settling time of its run (td), so it reads the edge
made by the ramp; trip_rise_mv at ff_hot is 10.3 mV.
