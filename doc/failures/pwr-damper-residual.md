# pwr: 2.7 kOhm damper let a cut drain pull LXB below ground

## What failed
With the faster interlocks, the power-stage deck at ff_hot (schematic, vB 2.0 V) still held LXB at
-0.31 V for 5 ns when the last packet of a buck burst ended. MGB opened with 0.68 mA still flowing,
and no MB turn-on followed.

## Cause
zcd ends a drain 0.25 to 0.87 mA before zero over the corners, and the damper then carries that
current, so LXB sits I x R from LXA. With 2.7 kOhm, 0.68 mA puts LXB 1.8 V under VOUT, where MGB's
body diode (0.3 V at 70 C) takes over. Harvest drains end the same way above LXA, towards vmax.

## Fix
The damper's rppd is now 1.2 kOhm (1.1 to 1.3 kOhm over the corners). A drain cut with up to 1 mA
left keeps both LX nodes within 0.3 V of their rails. At 0.3 sqrt(L/C) the LX nodes settle without
ringing, and the residual current decays with L/R, about 80 ns.
