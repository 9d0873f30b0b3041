# hcmp_p: packet fall takes 12-48 us against 2 us (open)

## What failed
When a harvest packet drops vinp from vinn + 1 mV to 0.7 vinn in 2.5 us, out falls 20.9 us
(tt), 48 us (ss_cold) and 11.7 us (ff_hot) after vinp crosses the falling trip; the target
is 2 us at every corner.

## Cause
To flip, the off latch node d1 must rise 0.3-0.46 V to the NMOS diode level on about 30 fF,
fed by i1 less what the cross-coupled M6 still sinks, a few tenths of a nA from a 0.7 nA tail:
about 10 fC against 0.3 nA is tens of us. The 2 nA budget (1 nA of it in the bias diode)
leaves no more tail, and any boost driven by the packet's own fall gains at most
exp(dv/UT), 3 times for the 27 mV packet at vs = 0.15 V.

## Fix
Open. Attempts: a current-source output with caps from vinp onto d2 and onto the bias node
(57 us at tt: the diode node d2 recovers); the latch output with the cap on the bias node,
raising the tail as exp(dv/nUT) (32 us);
a reservoir cap on the tail (slower at ss_cold); smaller d1-side loads and pull-down (27 to
21 us at tt, at the cost of rising-trip offset). Meeting 2 us needs about ten times the tail
current during the packet, that is a larger bias or a budget that leaves out the bias diode.
