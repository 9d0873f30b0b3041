# drv: mi_on and moi_on rose after the switch could conduct

## What failed
At ss_cold, mi_on rose 1.9 ns after MI's gate had passed 0.4 V (mi_on_ok 0 with VOUTC 1.0 V and
0.8 V); with VOUTC 0.8 V moi_on also came too late for MOI.

## Cause
The first cut sensed the gates alone, which can only follow the gate. The enable term that was
then added reached mi_on through the shifter's local hv inverter and a NAND with 1 um hv PMOS.
At ss, 0 C an hv PMOS with VSG 0.8 V is barely above threshold, so that path took 7 ns against
5 ns for the driver. Small lv gates were fast enough but leaked 120 pA at tt, 27 C.

## Fix
mi_on and moi_on are the enable OR the sensed gate, built from a dedicated hv inverter (4/2) and
an hv NAND with 4 um devices. mi_on now leads MI's gate at every corner and VOUTC, and it falls
1.7 ns (tt) to 11 ns (ss_cold, VOUTC 0.8 V) after the gate has passed 0.4 V.
