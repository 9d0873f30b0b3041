# ref_na: ref_start took 128 s at ss_cold

## What failed
ref_start with ramp_us = 1000 took 128 s of CPU at ss_cold, over the two minutes allowed.

## Cause
About 700 PSP devices (the long stacks of ref_na and vmax_sel) made matrix factoring two thirds of the time, and the initial operating point from VBAT = 0 needed several thousand iterations.

## Fix
ref_start uses the KLU solver: 16 to 47 s per run with the same figures to 0.1 %. blk_ref_na keeps the default solver, which is faster there (40 s against 300 s with KLU, because of its 100 ns vmax dips).
