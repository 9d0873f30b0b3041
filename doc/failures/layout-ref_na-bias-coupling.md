# layout: ref_na's wiring coupled vmax dips and burst edges into the bias lines

## What failed
The first ref_na drawing that passed DRC and LVS, extracted, against the schematic with its
estimated wire loads (blk_ref_na at tt): dip_co_pct -8.6 % (-4.7 %), dip_ld_pct -24.0 %
(-11.6 %), dip_mpp_pct -7.8 % (-3.9 %) and t_ld_step_us 2.58 us (0.64 us). A later drawing
took 22.3 us for the ib_ld step at ss_cold (0.56 us).

## Cause
pbias ran through five of the seven channels, to Cpb under the bands and to PPB, PCM and NKa
in the outer bands, with 49 fF to nets other than vmax against 15 fF to vmax. During a vmax
dip pbias lagged and every tap lost VSG. In a later drawing pbias still had 44 fF to other
nets and 11 fF to vmax; with only those 44 fF deleted from the extracted netlist, dip_co_pct
was -1.4 % instead of -10.2 %. At the burst edge ldsw falls by 1 V. Its stubs crossed the NLB
gates and its track ran beside nb (9.7 fF), so nb fell 23 mV and, held by a few nA, had not
recovered 100 us later.

## Fix
Cpb, Cnb and Cff sit in a capacitor segment beside the mirror array, PPB and PCM next to the
matched PMOS row, and NKa, NKb, NRS and NPN at the ends of the mirror rows. The pbias and pld
tracks lie beside a vmax track with an empty slot on the other side (nb beside gnd), and
their risers beside the supply's riser. The NLB units are turned so that ldsw leaves on the
signal side. Extracted, blk_ref_na now gives dip_co_pct -6.3 %, dip_ld_pct -22.6 %,
dip_mpp_pct -5.0 % and t_ld_step_us 1.61 us at tt, and 1.98 us at ss_cold. pld still carries
49 fF of wiring (estimate 5 fF), because the eight NLB units spread across the mirror row and
the pld mirror lies two bands away, so dip_ld_pct and t_ld_step_us stay at two to three times
the estimate.
