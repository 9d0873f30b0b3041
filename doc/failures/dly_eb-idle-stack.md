# dly_eb: idle current 0.33 nA with a shared footer switch

## What failed
The first lv replica had one short footer switch under every mirror NMOS. Idle current was 0.33 nA
at tt and 6.5 nA at ff_hot, against 41 pA before.

## Cause
db, the gate of the mirror, is held at 0 while idle. The lv NMOS at L 0.5 um leak about 350 pA/um,
and their current found a path around the footer: from the footer's node back through Md and the
cascode into db and its reset device. Two long start-up devices that stay on while idle (0.15/3 um)
added 20 to 80 pA of gate tunnelling each.

## Fix
The footer went; a short lv switch above the output cascode and one under the comparator tail cut
the two paths from VOUTC. The slow kick returns use a short device and a 200 kOhm rhigh instead of a
long gate. Idle current 81 pA at tt, 7 pA at ss_cold and 3.8 nA at ff_hot (blk_dly_eb); the
remainder is mostly the off-leakage of the lv PMOS copies (pc, px) and the latch, against 41 pA,
4 pA and 2.4 nA before.
