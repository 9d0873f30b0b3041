# ref_na: ref_start began from a transient start

## What failed
At ss_cold ref_start's operating point (VBAT 0, PD high) did not converge: dynamic and true gmin
stepping and source stepping all failed, and ngspice fell back to a transient start, so the run
began from a state that nothing had checked.

## Cause
With VBAT at 0 and PD high, most nodes of ref_na and vmax_sel are held only by off devices at pA,
and the deck sets gmin to 1 fS (ref_na-timestep.md). At 0 C Newton's method has almost nothing to
pull such nodes to a solution.

## Fix
The deck gives the power-down state as nodesets (vmax, the clamped core nodes, the shifters, the
bias_ok chain and the output diodes) and adds rshunt=1e14. The operating point now converges
directly at every corner and at VOUTC 0.8 and 1.0 V; with rshunt alone it converged by gmin
stepping to the same state. The shunts add about 3 pA to i_pd_na at ss_cold.
