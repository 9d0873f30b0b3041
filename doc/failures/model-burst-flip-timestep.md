# model: blk_loops stopped at CP_LD's flip at burst bias

## What failed
With steps of at most 2 us (and once with 10 us), blk_loops stopped with 'timestep too small' at
319.93 us, where vO rises at 9.1 mV/us through CP_LD's rising trip with CP_LD at burst bias (tt,
vS 0.5 V; with 10 us also at vS 0.3 V).

## Cause
CP_LD's latch at 250 nA flips slowly, and a step longer than a few tenths of a microsecond across
that flip fails Newton at every smaller step, as blk_hcmp_n found for the extracted cell.

## Fix
The deck is split in two. blk_loops keeps the edges that decide the model's delays (the load dump,
the burst ramps, CP_MPP after a packet, the hold and re-arm timers) and runs 1 ms with short steps.
blk_trips runs the slow ramps that give the static trips, 16 ms with steps of at most 2 us, and has
no burst. With steps of at most 0.2 us, blk_loops still stopped once at tt, at 519.8 us, where vO
falls at 1.5 mV/us through CP_LD's trip at burst bias (after the bench's own cells had moved to a
rail of their own, which changed nothing else there); with 0.1 us it passes at tt and ss_cold, for
55 s of CPU.
