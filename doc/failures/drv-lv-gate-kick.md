# drv: 1.319 V across an lv pull-down at VOUTC 1.15 V

## What failed
At ff_hot with VOUTC 1.15 V, lv_peak_v read 1.319 V against the 1.32 V limit: the gate of the
shifter's second lv pull-down (in_n) rose to 1.32 V while its drain sat at 0.

## Cause
in_n came from a local hv inverter (2/2 um). Its overlap capacitance is large next to the few
fF on in_n, so the fast edge of the enable (an sg13g2_buf_1) kicked in_n 0.17 V above VOUTC
before the NMOS could pull it down.

## Fix
15 fF of MIM on in_n held the kick to 1.22 V but slowed in_n so much at ss, 0 C, VOUTC 0.8 V
that the turn-off delay grew to 18 ns and the MGB-to-MB turnaround to 27.8 ns. The local
inverter is now lv, stacked (0.5/0.13 PMOS and 0.3/0.13 NMOS, two each) for about 8 pA of
leakage at tt, with 5 fF of MIM on in_n. The peak is now 1.20 V at ff_hot with VOUTC 1.15 V, the
turn-off delay at most 7.9 ns and the turnaround 17.3 ns at ss_cold with VOUTC 0.8 V.
