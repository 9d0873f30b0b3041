# vmax_sel: vmax did not follow VOUTC above VBATC

## What failed
With VOUTC ramped to VBATC + 0.6 V, vmax stayed 0.5 V below VOUTC, and the first latch (ten 10 um holding devices, 20 um PD and PE) left no margin for flipping to VBATC at vB 1.6 V, vO 1.15 V, ss, 0 C.

## Cause
The supply difference is the only gate drive of PD and PE (0.45 to 0.6 V, below the hv PMOS threshold at ss, 0 C), while the holding NMOS sees a full supply on its gate. Once the latch had flipped to VOUTC, vmax was carried only by the small cross-coupled device MB, which could not follow the ramp into 20 pF.

## Fix
PD and PE are 60 um wide, the holding stacks are thirty 10 um devices, and a second pass device MQ from VOUTC (gate on d) carries vmax while VOUTC is the higher. vmax now follows VOUTC to 0 mV once it is 0.24 to 0.39 V above VBATC and returns to VBATC afterwards; the latch flips to VBATC at vB 1.6 V, vO 1.15 V, ss, 0 C (13.5 us after the ramp). The weak latch costs time: the flip to VBATC comes 7 to 11 us after VBAT passes VOUTC + 0.6 V, because PD charges 90 um2 of holding gates with subthreshold current.
