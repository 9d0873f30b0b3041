# drv: static current misread as 0.3 to 295 nA

## What failed
The first block bench read the supply current 200 ns after each enable change and found 0.4 to
0.9 nA at tt, and 295 nA with MI and MB on (limit 0.3 nA). A DC operating point per state read
0.08 nA at tt, but at ss_cold the operating point did not converge and fell back to a transient
one that read 0.5 nA.

## Cause
Three effects, none of them drv's own leakage. MOB's wells float on mob_mid and relax for
milliseconds after every LXB swing; their charge moves MOB's gate, and the driver holding that
gate passes the displacement current to vmax. The lv drains under the cascodes creep up as 1/t
for microseconds after each change. And the simulator's default gmin of 1e-12 S across every
junction added about 0.4 nA at ss_cold.

## Fix
The bench holds each state for 4 us and averages over the last microsecond. Ammeters on the six
gate lines take out what a high gate line passes on to pwr. The deck sets gmin to 1e-15. The worst
state now reads 0.23 nA at tt, 27 C, and that figure still includes the tail of the creep.
