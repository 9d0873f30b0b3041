# layout: redrawn hcmp_n had colliding Metal2 stubs

## What failed
With the input devices at 10/1.5 um and the clamps and their reference added at the right
end of the PMOS row, the script stopped on Metal2 stubs of d1 and d2, and of tail and o1,
closer than the rule.

## Cause
The shorter input devices moved every stub of the NMOS row, and the new PMOS devices stood
over the output latch, whose stubs run to the same channel.

## Fix
The clamps and their reference stand at the left end of the PMOS row, over the dummy of the
input row, and the input row starts 7 um in; any start from 6.5 to 7.75 um is free of
collisions. The VOUTC well moved to 34 um to keep its 1.8 um from the vmax well.
