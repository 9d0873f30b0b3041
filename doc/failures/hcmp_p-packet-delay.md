# hcmp_p: packet fall takes 14-63 us against 10 us (open)

## What failed
When a harvest packet drops vinp from vinn + 1 mV to 0.7 vinn in 2.5 us, out falls 23.5 us
(tt), 62.8 us (ss_cold) and 13.8 us (ff_hot) after vinp crosses the falling trip (blk_hcmp_p
tp_fall_us, extracted, with VOUTC taken from the corner: 0.975, 0.8 and 1.15 V). At a fixed
VOUTC of 1.0 V the same layout gave 23.5, 56.2 and 13.5 us, so the lowest VOUTC costs ss_cold
another 7 us. The re-arm wait of the logic (35-65 us) must stay longer than this fall.

## Cause
To flip, the off latch node d1 must rise 0.3-0.46 V to the NMOS diode level on about 30 fF,
fed by i1 less what the cross-coupled M6 still sinks, a few tenths of a nA from a 0.7 nA tail:
about 10 fC against 0.3 nA is tens of us. The 2 nA budget (1 nA of it in the bias diode)
leaves no more tail, and any boost driven by the packet's own fall gains at most
exp(dv/UT), 3 times for the 27 mV packet at vs = 0.15 V.

## Fix
Open. Earlier attempts: a current-source output with caps from vinp onto d2 and onto the bias
node (57 us at tt: the diode node d2 recovers); the latch output with the cap on the bias node,
raising the tail as exp(dv/nUT) (32 us); a reservoir cap on the tail (slower at ss_cold);
smaller d1-side loads and pull-down (27 to 21 us at tt, at the cost of rising-trip offset).

The off-node clamp that fixed hcmp_n's burst delay was tried on the schematic and not kept:
- hv NMOS clamps with a reference of two hv NMOS diodes on VOUTC (0.2 ib): 6.2 us at tt, but
  the hysteresis fell to 0.4 mV and the cell drew 2.25 nA; at ss_cold the reference needs about
  0.95 V and saturates at VOUTC 0.8 V, and the fall still took 24 us.
- lv NMOS clamps with an hv diode and an lv diode as reference, which fits 0.8 V: the clamps
  conducted far more than their replica (drain-induced barrier lowering at 0.5 V more drain
  voltage), the hysteresis vanished and the cell drew 2.2-2.6 nA.
A clamp here needs a reference that fits 0.8 V and tracks the clamp device at its own drain
voltage (long lv devices, or an lv replica with its drain at the tail), output pull-downs small
enough not to leak at the clamp level, and a larger cross-coupled ratio, as in hcmp_n.
