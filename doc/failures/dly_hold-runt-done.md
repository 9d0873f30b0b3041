# dly_hold: done ended as a runt when the logic that it resets lowered run

## What failed
At ss_cold, load_step stopped with 'timestep too small' at 402.3 us, where the assist hold's timer
(XHOLD) trips 67 us after the falling step (slcr-ss-cold-assist-stops.md).

## Cause
done resets the latch that drives run (ctl's assist latch, and the re-arm latch for XRA). The
pull-up that reset u once run fell (XPr, gate on run alone) gave microamps against the trip device's
40 nA, so u rose and done fell within nanoseconds of run falling, before the latch had settled: the
latch undid its own cause within one time step. A snap from done back onto u, and an inverting
Schmitt trigger in place of the output inverter, were tried against this: each adds a regenerative
fold at the slow trip, and blk_dly_hold itself then stopped with 'timestep too small' at tt, in 3 of
24 runs over three corners and eight option sets.

## Fix
u is reset only through an hv PMOS whose gate is the ramp vx (XPv, in series with XPr): it stays off
while vx sits at the trip level, so done stays high until run has fallen and the ramp has been
discharged. The output stays a plain inverter. blk_dly_hold has a third case, a sg13g2 NOR latch
driving run and reset by done, and prints loop_hold_us and loop_rerise_v (0 at tt, ss_cold and ff_hot;
24 of 24 runs over the corners and option sets passed). load_step at ss_cold then reached its end
(tR+ 8.71 us, 827 s of CPU; signoff sim, comparators and reference extracted, the rest schematic).
