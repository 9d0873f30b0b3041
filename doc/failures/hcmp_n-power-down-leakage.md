# hcmp_n: power-down current above 0.1 nA

## What failed
In power-down the cell drew 0.23 nA at tt, and 0.15 nA at ff_hot once that
was fixed.

## Cause
An NMOS follower from VOUTC parked the boost node s at pd - Vth; it charged the 3 pF
in subthreshold, a current falling only as 1/t. Then at ff, 70 C the leakage of the o1
pull-up (40 pA DC, more while d2 drifts up) flowed into a pd pull-down on o1.

## Fix
Pd grounds s with a switch (nothing left to charge), and o1 is left to float up in
power-down, the NOR still forcing out low. The DC power-down current is 7 pA at ff_hot;
the bench reads 0.09 nA 3 ms after pd while floating nodes still settle.
