# model: no packet once the model ran with ctl_env

## What failed
With model/ctl_env.sv (ctl's RTL with its timers and drivers) in place of the stand-in that the
model was first written against, the model bench at tt, ss_cold and ff_hot gave no packet at all:
after the 1 mA step vO fell to 0.76 V, CP_O fell, but CP_LD stayed high, so assist never started
(`vO never turned round into its band after the step`).

## Cause
hcmp_model picked its trip levels and delays (idle or burst) in an `always @*` block whose only
signal is burst. Such a block runs only when burst changes. The stand-in drove burst from X to 0 at
the start; ctl_env gives 0 from time zero, with no event, so the trips of CP_LD and CP_O stayed at
their initial 0 V and neither comparator could see vO fall below them.

The next run found a second start-state fault, in ctl_env: a timer's done was unknown until its
start first rose or fell. The hold timer's start never moved before the first assist, so the assist
latch's reset was unknown and assist went unknown as CP_LD fell. The logic bench had not shown it,
because its reset sequence moves every timer's start.

## Fix
`always_comb` in hcmp_model, which also runs once at time zero, and every ctl_env timer's done low
from power-up, as a delay cell's is with its ramp discharged. The logic bench still gives 0 misses;
the model bench at the three corners then ran to its figures (signoff sim model, with the logic's
ctl_env and cell models).
