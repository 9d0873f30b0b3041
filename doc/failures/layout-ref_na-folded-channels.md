# layout: ref_na's long channels could not be folded

## What failed
The first ref_na drawing folded P3, P4, NSLa and NSLb into legs of 0.3 um at a 0.51 um pitch.
LVS matched, because Magic takes a bent channel's length as its area over its width, but
KLayout's deck found 4 Gat.f errors (90-degree angles of GatPoly on Activ, one a device) and
54 Gat.b1 errors (0.21 um between the legs against 0.25 um).

## Cause
The kit allows no bent gate. Cut into straight segments, each long device becomes a stack of
transistors in series, which LVS does not merge and which the schematic gave up because of its
floating inner nodes.

## Fix
P3, P4, NSLa and NSLb stand straight and turned, one to a guard ring, in three columns right
of the bands. P4 (140 um) sets the cell's height: the cell is 82 x 144 um, against 85 x 98 um
folded.
