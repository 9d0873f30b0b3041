# hcmp_p: 2.05 nA against a 2 nA budget

## What failed
The first bench read 2.05 nA at tt with a 1:1 tail.

## Cause
The 1 nA that the bias block sinks flows from VOUTC through the cell's own bias diode and
counts in the budget, so a 1:1 tail leaves nothing; the bench also counted the leakage of the
sg13g2_inv_1 load on the same VOUTC source.

## Fix
Tail at 0.7 ib, and the load inverter on its own VOUTC source: 1.79 nA at tt, 1.84 nA at ff_hot.
