# dly_es: false trip a few ns after start at VOUTC 1.1 V

## What failed
At VOUTC 1.1 V, tt, done rose 7 ns after start instead of after tES: the done latch was set as
the cell enabled itself.

## Cause
The comparator's tail and second-stage sink were long-channel NMOS (L 30-40 um) with their gates
on en. Their large gate-to-channel capacitance pushed the floating tail node to 3 V and the trip
node to 0.5 V as en rose, and the trip node set the latch.

## Fix
A bias branch (a long-channel PMOS on enb into an NMOS diode) feeds short-gate mirrors for the
tail and the sink; only the diode node, which is low impedance, sees the long gate.
