# drv: up-shifter did not flip at VOUTC 0.8 V, ss 0 C

## What failed
The first up-shifter (lv pull-down 2/0.13 under an hv cascode 4/0.45 with its gate on VOUTC,
cross-coupled hv PMOS loads 0.5/1) did not flip within 50 ns at ss, 0 C, VOUTC 0.8 V,
vmax 1.6 V. With the cascode at 8 or 12 um it flipped in 45 and 21 ns. At tt the rising output
took 4 ns.

## Cause
The cascode has VGS at most 0.8 V against an hv threshold of 0.52 V at ss, 0 C, so it sinks
little more than the fully-on load PMOS with VSG 1.6 V. Making the loads weaker slowed the
rising output by the same ratio.

## Fix
Each load PMOS sits in series with an hv PMOS whose gate is on that side's own input: while the
side pulls down, that PMOS has VSG = vmax - VOUTC (0.8 V) and passes little; while the side pulls
up it has the full vmax. The loads went up to 1/0.4 and the cascodes to 6/0.45. The shifter
alone flips in 6.5 ns at ss, 0 C, VOUTC 0.8 V and in 1.9 ns at tt. The enable-to-gate delay in
the block is now at most 7.9 ns at ss_cold with VOUTC 0.8 V, against 20 ns.
