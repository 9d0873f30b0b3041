# layout: Metal1 pads under the minimum area

## What failed
KLayout's deck found 19 Metal1 shapes under 0.09 um2 (M1.d) in hcmp_p: the via pads on the
source and drain of the 0.3 um wide NMOS and on the gate contacts of the 0.4 and 0.45 um long
devices.

## Cause
The generated contacts of such small devices carry a Metal1 of 0.26 x 0.16 um, and a via1 pad
with its endcaps adds only 0.21 x 0.29 um. Growing the pads toward the gate is not possible,
because the gate contact's Metal1 is 0.18 um away.

## Fix
Each source or drain pad reaches 0.4 um away from the gate contact side, each gate pad covers
the whole contact bar and reaches 0.2 um away from the device. Both are now at least 0.11 um2.
