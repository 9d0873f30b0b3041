# dly_hold: done ended as a runt, then on a fold, where the logic that it resets lowered run

## What failed
At ss_cold, load_step stopped with 'timestep too small' at 402.3 us, where the assist hold's timer
(XHOLD) trips 67 us after the falling step, and the wake from vo0 0.8 V at 341.2 us, where the same
timer trips after the wake's burst (slcr-ss-cold-assist-stops.md).

## Cause
done resets the latch that drives run (ctl's assist latch, and the re-arm latch for XRA). Three
things in the cell made that edge hard to follow:
- The pull-up that reset u once run fell (XPr, gate on run alone) gave microamps against the trip
  device's 40 nA, so u rose and done fell within nanoseconds of run falling, before the latch had
  settled: the latch undid its own cause within one time step.
- One inverter passed u's slow crossing on with a gain of about 10, so done took 170 ns through the
  logic's threshold at ss_cold and ctl's latch met a slow edge (the wake's stop, seen with every node
  saved: done at 0.39 V and rising, the first gate of ctl just starting to move).
- Each regenerative path made a fold that ngspice must cross in one step: the hysteresis (done
  cutting the second ib off u), a snap from done back onto u, and an inverting Schmitt trigger in
  place of the output inverter, each tried. With the Schmitt trigger blk_dly_hold itself stopped at tt
  in 3 of 24 runs (three corners, eight option sets), and with three inverters and the hysteresis the
  load step stopped again at 402.35 us, where the saved nodes showed the cell's own stages moving and
  nothing else.

## Fix
- u is reset only through an hv PMOS whose gate is the ramp vx (XPv, in series with XPr): it stays
  off while vx sits at the trip level, so done stays high until run has fallen and the ramp has been
  discharged.
- Three inverters from u to done, no hysteresis and no other feedback from done into the cell: the
  ramp crosses the trip once and monotonically, and done's edge reaches the logic in nanoseconds with
  no fold on the way.
- blk_dly_hold has a third case, a sg13g2 NOR latch driving run and reset by done, and prints
  loop_hold_us and loop_rerise_v (0 at tt, ss_cold and ff_hot); 24 of 24 runs of the bench over the
  three corners and eight option sets passed. The hold times are unchanged (50.4, 65.8 and 35.4 us at
  tt, ss_cold and ff_hot).
