# dly_eb: ramp current ratio moved 25 % between corners

## What failed
After the move to lv PMOS, the ramp current was 0.224 of the timing current at ss_cold, 0.251 at tt
and 0.281 at ff_hot, and (vB - vO) tEB spread 1.87 times over the corners against 1.47 for R C.

## Cause
The mirror devices had different finger widths (1 um against 2 um NMOS, 2 um against 4 um PMOS). In
weak inversion the narrow-width threshold shift between them sets the ratio exponentially, and that
shift differs between corners.

## Fix
Every mirror PMOS is built from 2/0.5 um fingers and every mirror NMOS from 1/0.5 um fingers. The
ratio is now 0.262 at ss_cold and 0.263 at tt and ff_hot (eb_probe at VOUTC 1.0 V).
