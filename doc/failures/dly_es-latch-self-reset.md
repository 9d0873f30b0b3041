# dly_es: done latch reset its own input

## What failed
dly_es has the same done latch as dly_eb, whose self-reset on 2 fF nodes stopped whole-circuit runs
(dly_eb-latch-self-reset.md). No run of dly_es has stopped so far.

## Cause
en came straight from q, so the comparator and the ramp were reset while the latch was still
switching.

## Fix
The same as in dly_eb: 15 fF on q, qn and trip, and en from q through two inverters. The heavier trip
node added up to 37 ns at ss_cold and moved tES to 2.677 us, over 2.65. The comparator's bias branch
now runs at about 0.5 uA instead of 0.25 uA, and R is 0.2 % shorter: tES 1.805, 2.203 and 2.645 us at
ff_hot, tt and ss_cold (blk_dly_es), at 1.5 pJ more a run.
