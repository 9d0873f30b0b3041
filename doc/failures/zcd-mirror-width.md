# zcd: designed 1.087 current ratio came out 1.35

## What failed
The trip stayed near 8-10 mV whatever ratio the output mirror was given.

## Cause
The ratio sat in the NMOS output mirror, as two 1 um diodes against one 2.17 um output. At these
widths the narrow-width effect shifts the threshold, and the copy carried 1.35 times the reference.

## Fix
The output mirrors are equal unit devices; the ratio (1.04) is in the 40 um input pair, where width
effects vanish. The trip is now 3.6-4.5 mV on a slow ramp and 0.05-3.4 mV on a drain's ramp over
the corners (block bench blk_zcd, schematic).
