# drv: LXB dead time 2.2 ns with the gates sensed directly

## What failed
With the MB and MOB gates feeding the MGB NAND through 40 kOhm and 37 fF (1.6 ns), and the MGB
gate feeding the MB and MOB gates likewise, the dead time from MB off to MGB on was 2.2 ns at
tt and from MOB off to MGB on 2.6 ns (target 3 ns, each direction).

## Cause
A static gate that reads another switch's gate trips near mid-swing, while the switch only stops
conducting 0.4 V from its rail. Only the sensing gate and the three driver stages separate the
two switches, about 2 ns at tt and less at ff.

## Fix
The sensed gates reach the interlock gates through 80 kOhm of rppd and 65 fF of MIM (about 5 ns,
which spreads only with R and C, not with the MOS corner). The dead time is now at least
4.1 ns at ff_hot and 5.2 ns at tt, and the MGB-to-MB turnaround is 10.2 ns at tt and
17.3 ns at ss_cold with VOUTC 0.8 V (limit 30 ns).
