# vmax_sel: floating nodes in the holding stacks

## What failed
In the whole circuit, the first vmax_sel (a latch with thirty series 10 um holding devices a side and a
second pass device, see vmax_sel-latch-flip.md) left its stack nodes with nothing but junction leakage
to set them: the operating point with PD high did not settle on them, and its 60 devices were a
tenth of the whole circuit's simulation time for a block that only has to pick the higher supply.

## Cause
The stacks were sized for the case of VOUTC above VBATC by 0.6 V, which the specification never
reaches (vO 0.95 to 1.05 V, vB 1.6 to 2.0 V), at the cost of nodes with no DC path.

## Fix
Rewritten as two cross-coupled hv PMOS (2 um and 20 um), one 200 um pass device from VBATC whose gate
is pulled to ground by a 0.3/10 um hv NMOS and lifted from VOUTC only when VOUTC leads, and 20 pF of
decoupling (MIM at first, hv NMOS gate since slcr-slow-edge-timestep.md). Every node has a DC path; the drop is 33 to 51 mV at 25 uA (blk_vmax_sel, three corners,
schematic) and the quiescent current is below 1 pA. vmax no longer follows VOUTC above VBATC: that
case lies outside the specification's range and is named in the README.
