# drv: LXB beyond its rails through every dead time

## What failed
In tes at tt (schematic), the MGB-to-MB handover of a harvest packet took LXB 0.56 V above vmax
for 5.1 ns at vS 0.3 V, and the MGB-to-MOB handover 0.61 V above vmax for 6.3 ns at vS 0.5 V. MB's
drain-well diode carried the packet's current into vmax meanwhile. A deck of the power stage with
the real logic, drivers, zcd and delay cells (tt, vB 1.8 V) showed the same in buck packets: LXB
0.67 V below ground for 4.0 ns at each MB-to-MGB handover, and 0.53 V above vmax for 6.4 ns at each
MGB-to-MB turnaround.

## Cause
Each interlock read the other switch's gate through 80 kOhm and 65 fF, then a mid-rail inverter,
a NAND and two or three driver stages. That made 5 to 8 ns of dead time at tt and up to 10.5 ns at
ss_cold. At 3 to 5 mA, LXB crosses its whole range in about 1.5 ns, so a body diode conducted for
most of every dead time.

## Fix
Each interlock now senses the other switch's gate with a ratioed inverter of the switch's own
device type, which trips near that device's threshold and so follows it over the corners. MGB's
enable is a NOR of s_mgb_n, mob_on and mb_on, with mb_on next to the output because it comes last
in a buck packet. MB's turn-off stage is wider. Break-before-make holds at every corner by the
bench's 0.4 V conduction criterion, so no RC is needed.

| blk_drv, schematic | tt | ss_cold | ss_cold, VOUTC 0.8 V | ff_hot |
|---|---|---|---|---|
| dead times before (ns) | 5.2-8.1 | 7.2-10.5 | 7.2-10.5 | 4.1-7.0 |
| dead times now (ns) | 0.80-1.82 | 1.30-2.51 | 1.30-2.43 | 0.53-1.58 |
| MGB-to-MB turnaround before (ns) | 10.2 | 13.4 | 17.3 | 8.7 |
| MGB-to-MB turnaround now (ns) | 4.1 | 5.6 | 8.0 | 3.4 |

In tes (schematic), LXB now rises at most 0.10 V (tt), 0.24 V (tt, vS 0.5 V), 0.06 V (ss_cold) and
0.11 V (ff_hot) above vmax, against 0.52 to 0.61 V before. The ss_cold figure comes from the raw
file of a run that ngspice stopped with 'timestep too small' at 433.7 us, 80 us after the packet,
at the re-arm delay's trip. In the power-stage deck, LXB stays within 0.33 V of its rails at tt
and ff_hot, at most 0.21 ns beyond 0.3 V. At ss_cold, where the drivers are slowest, LXB still
dips to -0.77 V for 0.8 ns at each MB-to-MGB handover of a buck packet.
