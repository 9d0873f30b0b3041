# layout: ref_na's capacitor pins and small pads

## What failed
KLayout's deck found M5.c1, M5.d, M4.b, M5.b and TM1.b errors at one capacitor, and LVS found
XCnb's bottom plate open. M1.d failed at the drain via stacks of the three long devices and at
the gnd tap of the capacitor ring.

## Cause
Each capacitor pin was moved on its own, away from the risers that come down into the last
channel: XCnb's bottom plate pin slid out from under its plate, and XCpb's top plate pad slid
next to XCnb's plate. The drain of a 0.3 um wide device carries only a 0.16 um Metal1 strip,
and the ring tap was placed by band D's right edge, beyond the ring.

## Fix
A capacitor moves as a whole until both its pins are clear of the risers. Each drain via stack
gets a Metal1 pad of 0.21 x 0.55 um, and the ring tap takes the first place on the ring where
no stub comes down.
