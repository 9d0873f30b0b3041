# slcr: the operating point with PD high did not converge

## What failed
The whole-circuit benches take their start from an operating point with PD high, where every latch
is reset. At vs 0.5 V (static, idle, wake) and in tes, ngspice's gmin and source stepping both failed
and it fell back to a "transient op": the run then started from a wrong state (vO fell to 0.72 V and
CIN was emptied within 300 us of static at tt) and later stopped with 'timestep too small' at vmax.

## Cause
With PD high most nodes are held only by off devices and junctions at fA to pA, and the benches
set gmin to 1 fS so that it adds no false supply current (slcr-start-up-timestep.md). Newton's method
has almost nothing to pull such nodes to a solution.

## Fix
The whole-circuit benches add rshunt=1e13: 10 TOhm from every node to ground. The operating point
then converges by dynamic gmin stepping in 10 s. Over the 4533 nodes of the circuit (device nodes
included) the shunts draw at most 0.17 nA at their operating-point voltages, which the idle bench
counts in the controller and power-down currents: those figures are pessimistic by that much.

## Still open
The shunts do not suffice everywhere: static at tt, vs 0.15 V (vO started at 0.975 V) and wake at
ss_cold, vo0 0.8 V, still fell back to a transient start, and their figures are void
(signoff/pending).
