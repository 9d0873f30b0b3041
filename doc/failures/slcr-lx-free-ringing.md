# slcr: LX ringing without end before start-up, 18 CPU seconds per microsecond

## What failed
The first whole-circuit run took 537 s of CPU for 30 us, about 370 time points per microsecond.

## Cause
The logic gated the damper with bias_ok, so in power-down and during reference start-up the damper was
off with every switch open. The LX nodes, kicked by the start-up, rang with L and their 3-5 pF at 9 MHz,
and only the inductor's 5 Ohm damped them (tau 40 us). Once the damper was on, its NMOS still could not
conduct, because the floating LX nodes had drifted to 1.4 V, 0.4 V under its gate.

## Fix
The damper is on whenever no packet is in flight, power-down included, and it is a transmission gate, so
it conducts at any LX level. Quiet stretches now take 5 points per microsecond.
