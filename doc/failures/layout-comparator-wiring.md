# layout: the first drawings slowed both comparators

## What failed
Extracted, the first drawing of hcmp_p took 27.6, 65.1 and 15.8 us for CP_MPP's packet delay
(blk_hcmp_p tp_fall_us at tt, ss_cold and ff_hot), against 20.9, 48.0 and 11.7 us from the
schematic with its estimated wire loads. The first hcmp_n took 3.09 and 3.12 us for CP_LD's first
trip (blk_hcmp_n tp_ld_us at tt and ss_cold), over the 3 us that the load-dump budget allows;
the schematic gives 2.68 and 2.73 us.

## Cause
The drawn nodes carried about twice the estimated wire loads. In hcmp_p the input pair lay in a
52 um row, so d1 ran 34 um: d1 and d2 reached 10 fF, o2 8 fF (estimates 5 and 4 fF). On a later
drawing, whose NMOS logic stood 10 um away from the PMOS it pairs with, halving the extracted
capacitance of d1 and d2 alone took 5.0 us off the packet delay at tt, and of o1 and o2 alone
2.2 us. In hcmp_n the d1
and d2 tracks, and o1 and o2, lay side by side, 4.8 and 4.3 fF between them, which counts twice
because the two nodes move apart.

## Fix
In hcmp_p the input pair stands turned, which makes its row 19 um long, all four drains below;
the small PMOS and NMOS stand in column pairs under and over each other. Tracks are 0.2 um wide,
and empty slots or static nets (pd, pdb) lie between d1 and d2 and between o1 and o2; in hcmp_n
the d1 and d2 tracks lie next to the PMOS loads. Extracted at tt, ss_cold and ff_hot, hcmp_p now
takes 23.5, 56.2 and 13.5 us (12 to 17 % over the schematic) and hcmp_n 2.83, 2.86 and 2.71 us.
hcmp_p's drawn d1, d2 and o2 still carry 6.6, 7.9 and 8.1 fF.
