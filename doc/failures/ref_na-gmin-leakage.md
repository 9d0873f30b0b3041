# ref_na: power-down current read 0.45 nA

## What failed
The ref_start bench read about 0.5 nA with PD high at 27 C, above the 0.3 nA limit, although no transistor of ref_na carried more than 50 pA.

## Cause
ngspice's default gmin (1 pS) sits from every device node to ground. With a few hundred nodes at 1.8 V it draws several hundred pA that no circuit draws, and it also discharged the floating inner nodes of the P3/P4 stacks.

## Fix
The ref_na and vmax_sel benches set gmin=1e-15. The power-down current is then 6 to 21 pA at tt and ss_cold and 0.19 nA at ff_hot (junction leakage at 70 C). Every bench that measures nA supply currents needs the same option.
