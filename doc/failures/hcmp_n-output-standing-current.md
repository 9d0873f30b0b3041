# hcmp_n: output stage drew standing current in the idle state

## What failed
A mirror output stage (PMOS from d1 into an NMOS diode mirrored onto o1)
drew its branch current all the time that out = 1, the idle state of CP_LD: up to 10.4 nA
in all at ib 5 nA against a 10 nA limit; its diode node also decayed as 1/t after each trip.

## Cause
The pull-down branch conducts whenever d1 is on, whether o1 is already low or not.

## Fix
Two PMOS pull-ups (from d1 and d2) onto a cross-coupled NMOS latch whose common source
is limited to 1.5 ib; the latch holds o1 and o2 at the rails with no standing current. The
cell now draws 7.5-7.8 nA at ib 5 nA in both states.
