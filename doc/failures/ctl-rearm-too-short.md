# ctl: re-arm delay shorter than CP_MPP's response

## What failed
The plan re-armed the level-sensitive harvest trigger about 2.2 us after each packet with a second
dly_es. CP_MPP's falling response at 1 nA is 12-48 us over the corners (blk_hcmp_p), so a packet would
have been followed by a second one while CP_MPP still read the old level.

## Cause
The comparator's 2 nA budget leaves a few tenths of a nA to slew its latch node after a packet.

## Fix
The re-arm wait is a dly_hold cell, timed by a 20 nA branch of ref_na that runs only during the wait
(35-65 us over the corners). The hold time exceeds CP_MPP's worst response at every corner.
