# ref_na: start-up kick deadlocked or overshot

## What failed
Pulling only pbias down did not start the core (vgr stayed at vmax, so P3 carried nothing). Lifting nb ended the kick at once, because the sense device sat on nb, and the core then grew from a few pA over milliseconds. Pulling pbias and vgr with a gate at vmax drew about 1 uA, dragged vgr to 0.1 V and left a 10x overshoot that took about 1 ms to settle within 10 %.

## Cause
The settling is set by a slow loop mode on vgr (the gate of the long P3/P4 stacks, about 0.25 pF, at 1 nA) that the weak restoring of a moderate-inversion core (d ln r / d ln I about -0.2) slows a further five times. Any landing far from the operating point, above or below, costs several of its time constants.

## Fix
The kick devices are VOUTC-gated stacks of eight 10 um devices (tens of nA) in series with switches on sn, and NSN on nb ends the kick once branch B conducts. The PTAT ratio became I_A/I_B = 1/2 with K = 4 and the stacks were shortened to 5 and 14 segments at 1.2 nA, which halved the slow time constant. Settling within 10 % now takes 368 to 381 us at every corner; ib_co stays above 90 % of its final value from 1.2 to 3.3 us after release.
