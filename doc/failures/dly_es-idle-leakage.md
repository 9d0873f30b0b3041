# dly_es: idle current 73 pA against a 50 pA limit

## What failed
With start low, the cell drew 73 pA from VOUTC at tt, 27 C (limit 50 pA).

## Cause
Three parts: the L 1 um lv NMOS input pair and tail leak about 220 pA/um at VGS 0 (in this kit
longer lv NMOS leak more, not less); lv gates that are on while idle tunnel about 40 pA/um2 at
1 V; and the comparator's diode node, left floating after a run, settled for tens of us and
showed as current.

## Fix
A short series switch on en under the tail (the stack leaks a few pA), o1 and d2 parked at VOUTC
while idle, devices that are on while idle at 0.15/0.13 um, and PMOS that are off while idle at
L 0.3-0.5 um. Idle current 33 pA at tt.
