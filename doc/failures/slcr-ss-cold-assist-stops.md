# slcr: at ss_cold, whole-circuit runs stop where the assist hold ends

## What failed
At ss_cold, load_step stops with 'timestep too small' at 402.3 us, where the assist hold's timer
(XHOLD) trips 67 us after the falling step, and wake (vo0 0.8 V, both vS) stops at 329.2 us, where the
same timer trips after the wake's burst. The same decks pass at tt and ff_hot (signoff sim, the drawn
comparators and reference extracted, the rest schematic).

## Cause
In the runs that stop, every node but the timer's is still: hold_done rises through 0.1 to 0.4 V over
about 100 ns while ngspice's steps grow from 8 to 20 ns, and the step in which hold_done reaches the
logic's threshold must also resolve the assist latch, the mode change and the drivers that it sets off.
That step does not converge, and no smaller one does after it (doc/failures/slcr-long-step-at-edges.md).
Neither deck is paused and resumed anywhere, so that is not the cause.

## What was tried
- u and done at drawn-cell capacitance, a weak reset pull-up (dly_hold-reset-race.md): the stop moved
  by less than 0.1 us.
- A snap device that pulls u down once done rises: kept, since done now reaches the logic as a clean
  edge; the stop stayed at 329.2 and 402.3 us.
- 5 fF from done's inverse back onto u, so that the trip regenerates from its first millivolts: the
  stop moved to 329.3 us; removed.
- rshunt 1e12 and a start from power-on (uic) for the wake deck: no change at the hold's end.

## Fix
For the load step: the hold's reset now waits for its ramp to discharge, so done stays high until
the logic it resets has switched, and its output is a plain inverter (dly_hold-runt-done.md). load_step
at ss_cold then reached its end: tR+ 8.71 us, undershoot 47.1 mV, overshoot 11.2 mV, 827 s of CPU.
The wake from vo0 0.8 V at ss_cold still stopped at 341.2 us with that change, so its stop is not the
hold's; it stays on signoff/pending.
