# slcr: the whole signoff run needs about 290 CPU-minutes, not 240 (open)

## What failed
CI's signoff run of slcr takes about 290 CPU-minutes and 41 to 42 minutes of wall time on 8 cores
for its rows, against 240 CPU-minutes and 30 minutes (doc/benches.rst has each bench's cpu_s). Static
(30 runs of 280 to 470 s) and the wake from vO 0.8 V (650 to 850 s) are most of it.

## Cause
A run's cost is its time points, about 25 ms of CPU each, and a harvest or buck packet takes about
1,900 of them whatever the step limit. In tes at tt (one harvest packet, the whole circuit, every
node saved from 118 us on), 951 of the packet's 1,490 points are steps under 20 ps, in two clusters
of 4 and 6 ns at the start of the energize. The nodes that move most in those steps are MB's
up-shifter (drv's XLMB) and the internal gate nodes that the kit's hv MOS models add behind their gate
resistance, ref_na's re-arm shifter, dly_es's latch and a few of ctl's cells.

## What was tried
1. The benches start at the phase that makes their figure and stop once it is decided (earlier
   stops): the first cut's CI took 315 CPU-minutes with most runs cut at their time limit; with
   every run reaching its end, about 290.
2. Looser ngspice tolerances, one at a time, on tes at tt (the decks' options: 115 s, 1,969 points
   a packet):

   | change | CPU s | points a packet | result |
   |---|---|---|---|
   | trtol 14 | 97 | 1,569 | ended, tES 2.2028 us |
   | trtol 20 | 95 | 1,397 | ended, tES 2.2026 us |
   | trtol 30; trtol 50 | | | stopped at 60.1 us; at 122.1 us |
   | abstol 1e-12 | 94 | 1,915 | ended |
   | chgtol 1e-15 | | | stopped at 122.2 us |
   | abstol 1e-12 and chgtol 1e-15 | 77 | 1,269 | ended, tES 2.2019 us (2.2031 us with the decks' options) |
   | reltol 3e-4 | | | stopped at 122.0 us |

3. The two cheapest of these on load_step at tt, which ends with the decks' options (923 s): abstol
   1e-12 with chgtol 1e-15 stopped 10.6 us after the step, trtol 14 stopped 14.5 us after it, both
   with 'timestep too small' in the burst.

Every looser setting either stops tes or stops the load step, at logic edges, as in
slcr-long-step-at-edges.md; none can be used.

## Fix
Open: the budget stays on signoff/pending (ci_budget). What is left is the circuit's own cost a
packet, the number of nodes that switch in each edge, and the cause of the stops at edges.
