# dly_eb: cascode bias kicked to -0.31 V at the end of each run

## What failed
The highest voltage across an lv device reached 1.31 V at ff_hot (limit 1.32 V): the start-up
PMOS and the clamp NMOS on vcas saw VOUTC against vcas at -0.31 V.

## Cause
When the switch's gate fell, the kick capacitor pulled vcas down by nearly the whole 1 V swing,
because the gates on vcas are off then and add only a few fF; and the idle clamp had already
pulled vcas to 0, so the kick started from 0 rather than 0.5 V.

## Fix
30 fF of MIM fixed on vcas, so the kick is about half the swing, and the clamp's gate is
NOR(en, sw_g): it lets go before the switch's gate rises and grips only after it has fallen.
Peak now 1.15 V.
