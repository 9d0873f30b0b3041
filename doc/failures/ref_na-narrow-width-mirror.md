# ref_na: ib_ld came out at half its value

## What failed
ib_ld gave 2.6 nA idle and 113 nA in burst instead of 5 and 250 nA.

## Cause
Two effects of the same size. The diode of the x32 mirror was 0.3 um wide; at that width the inverse narrow-width effect of the hv PMOS lowers its threshold, and a 0.3/9.6 um pair mirrored x15.5, not x32. The idle tap, eight NB-sized NMOS in series, carried half of S/8 because of the body effect in the upper devices of the stack.

## Fix
The diode is 0.6 um wide (ratioed mirrors use W of 0.6 um or more) with a 19.2 um output, and the idle tap is a stack of seven units sized from simulation. ib_ld is now 4.7 to 5.0 nA idle and 240 to 245 nA in burst.
