# ref_na: slow start-up at VOUTC 0.8 V, ss 0 C

## What failed
ref_start at ss_cold with VOUTC 0.8 V: the current reached 90 % 20 us (vB 1.6 V) and 72 us (vB 2.0 V)
after power-down release, against 4.5 us at VOUTC 1.0 V, and bias_ok came at 593 and 596 us against
338 us. A wake from vO 0.8 V then had about 400 us left for its packets.

## Cause
Two parts of the start-up ran from VOUTC-level gates. The kick limiters NSLa and NSLb had their gates
on pdb_l, so the kick current fell steeply with VOUTC on an hv NMOS whose threshold is highest at ss,
0 C. And the power-down level shifter (hv NMOS 1/0.45 against cross-coupled hv PMOS 0.3/2) took 159 us
to flip at VOUTC 0.8 V with vmax 2.0 V, ss 0 C, because its pull-downs had 0.8 V of gate drive against
PMOS with 2.0 V; the power-down clamps held the core until it flipped.

## Fix
NSLa and NSLb take their gates from enh, the vmax-level enable. The shifter's pull-downs are 4/0.45 and
its PMOS 0.3/4, so it flips in 0.13 us or less at ss_cold (VOUTC 0.8 V, vB 1.6 and 2.0 V) and at
ff_hot (VOUTC 0.8 and 1.15 V, vB 1.6 and 2.0 V), in ref_start with probes on enh and pdh. ref_start at VOUTC 0.8 V: t_start 0.79, 0.47 and 0.33 us,
bias_ok 236, 106 and 42 us at ss_cold, tt and ff_hot; at ss_cold with vB 2.0 V, 0.44 and 171 us.

## Note
The stronger kick drives the core to about 250 times its final current for the first 15 us at
ss_cold (ib_co 0.23 uA), against 28 times before. Settling within 10 % still takes 355 to 367 us, and
the outputs only bias comparators whose logic is held in reset until bias_ok.
