# hcmp_n: burst delay on a 9 mV/us ramp was 1 us

## What failed
At ib 250 nA, out followed a 1 mV/ns input ramp within 73 to 300 ns, but a 9.1 mV/us ramp
took 0.92 to 1.16 us after vinp crossed its nominal trip (blk_hcmp_n tp_burst_fall_slow_ns and
tp_burst_rise_slow_ns, extracted, tt, ss_cold and ff_hot), against 0.5 us.

## Cause
The off node of the first stage rested at vmax. After the trip it had to fall about 0.6 V
to the diode level on about 30 fF, driven only by the imbalance current of a few mV of
overdrive. The dv/dt boost adds Cb*dv/dt = 27 nA, which is nothing against the 400 nA tail.

## Fix
Each off node is clamped about 4 nUT above the diode level by a PMOS (XMc1, XMc2) whose gate
sits two diode drops below vmax (XMr1, XMr2 at 0.125 ib). The clamp current flows into the
tail, so the cell draws no more current, and the node now moves about 0.1 V after a trip.
The clamp lets the latch regenerate a little early, which the larger cross-coupled ratio
makes up (see hcmp_n-clamp-trip-shift.md). The pull-ups XM8 and XM9 were cut from 6 and
4 um to 3.5 um, because their gate-drain charge, kicked back when o1 or o2 swings, opposed
the d-node they sat on; the latch limit went from 1.5 to 2 ib, so o1 falls through its 1.6 V
in about 0.1 us. Extracted, the slow-ramp delays are now 332/382 ns (tt), 401/457 ns
(ss_cold) and 425/492 ns (ff_hot), falling/rising.
