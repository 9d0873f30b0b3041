# dly_eb: hv switch starved at ss_cold, vB 1.6 V

## What failed
At ss_cold the timing current was 0.55 uA instead of 1 uA; the replica node nr sat at 1.19 V
instead of VOUTC, so tEB no longer followed 1/(vB - vO).

## Cause
The hv NMOS switch-cascode has only VOUTC on its gate. With the lv diode below it at 0.28 V, it
had 0.72 V of VGS, minus body effect, against an hv threshold that is highest at ss, 0 C; at
W/L 20 it could not pass the current.

## Fix
A wider switch (W/L 80/0.45, 8 fingers) and a wider, weakly inverted lv diode (24/1, about
0.2 V), driven by its own inverter so that en is not slowed.
