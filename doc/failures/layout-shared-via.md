# layout: two stubs of one net landing on one track

## What failed
In hcmp_p the stubs of out from XMp2 (above) and XMn2 (below) reached the out track 0.37 um
apart, and their two via2 broke V2.b (0.22 um space) and M2.b. The first repair, a Metal2 jog
between them, left 0.17 um notches beside the stubs' endcaps.

## Cause
Stubs run straight down or up from their terminals, so two devices of one net in facing rows can
land closer than a via pitch.

## Fix
A stub that lands within 0.45 um of a via of its own net draws no via of its own; a Metal2 jog
as tall as both endcaps (0.29 um) joins it to that via.
