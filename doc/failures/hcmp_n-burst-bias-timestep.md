# hcmp_n: burst-bias hysteresis run stopped at tt

## What failed
After the latch limit was widened from 3 to 4 um, the 10 mV/ms ramp at ib 250 nA stopped
with 'timestep too small' at the rising trip (extracted, tt), and every row of the run was
void.

## Cause
The slow regenerative flip of the output latch at this bias is where ngspice's Newton
iteration failed with 0.5 us steps. A 3 um limit, or shorter steps, passed.

## Fix
That run now takes steps of at most 0.2 us (about 20 s more CPU a corner).
