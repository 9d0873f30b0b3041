# ref_na: series segments left floating nodes that stopped the whole circuit

## What failed
Whole-circuit runs at tt stopped with 'timestep too small' about 7 us after PD was released. Just
before, the internal nodes of P4's fourteen series segments (0.3/10 um each) sat at -0.3 to -0.4 V,
far below ground, and jumped one after another to about 1.5 V as the reference started.

## Cause
The start-up kick pulls vgr down fast, and with every segment off the nodes between them have only
overlap and junction capacitance: they follow the gate down and are left there. Each segment then
turns on in turn, and each jump is a fast edge on a node with almost no capacitance.

## Fix
P3, P4 and the two start-up current limiters (NSLa, NSLb) are one long device each (0.3/50, 0.3/140,
0.3/80 um): segments of one gate in one well are the same channel. blk_ref_na at tt gives the same
currents within 3 % (ib_co 1.007 nA against 0.975 nA) and start-up (22.6 us against 22.0 us to 90 %).
The drawn cell keeps them as single straight channels (layout/ref_na.tcl): the kit allows no bent
gate, and segments would be series devices again.
