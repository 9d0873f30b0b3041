# dly_hold: done fell within a nanosecond of the logic's reset

## What failed
tes at ss_cold stopped with 'timestep too small' at the re-arm wait's trip (instance XRA), and
load_step at ss_cold at the assist hold's trip (XHOLD), with 10 ns steps and nothing else moving.

## Cause
The trip pulls u low, done rises, the logic resets the cell through run within a few nanoseconds,
and run low pulled u high at once: done was a pulse of the logic's own loop delay, on nodes of a few
fF, and the trip, the latch in ctl and the reset fell into one time step.

## Fix
u and done carry 15 and 10 fF, as a drawn cell would, and the pull-up that resets u is weak (0.15/1
um), so done falls 7 to 9 ns after run (blk_dly_hold at ss_cold and ff_hot; t_hold unchanged at 65.8
and 35.3 us). tes then passes at ss_cold. load_step at ss_cold still stops in its burst
(slcr-burst-stops-ss-cold.md).
