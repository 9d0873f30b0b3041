# drv: up-shifter stuck low at VOUTC 0.8 V with vmax 2.0 V

## What failed
At ss, 0 and 27 C, vmax 1.9 to 2.0 V and VOUTC 0.80 to 0.82 V, the up-shifter's output stayed at
-15 mV with its input high for 1 us, and 7.6 uA flowed from vmax. It flipped at VOUTC 0.84 V and at
vmax 1.85 V. A wake from vO 0.80 V with vB 2.0 V would never have turned on MOI, MB or MGB.

## Cause
Each cross-coupled load sat in series with a PMOS whose gate was on that side's VOUTC-level input.
While the side pulls down, that PMOS still has VSG = vmax - VOUTC, 1.2 V at vmax 2.0 V, and passes
about 10 uA per um at ss, 0 C. The hv cascode at VGS 0.8 V passes about 3 uA per um. Any latch
whose pull-down must win a static ratio against a PMOS driven from vmax loses as vmax - VOUTC
grows. Cascodes of 12 um and a 1.2 um long series PMOS only moved the failure to VOUTC 0.72 V.

## Fix
The shifter is now a mirror-set latch. The set pull-down (hv, 4 um) draws from a PMOS diode whose
mirror (three times) pulls out up, and a series NMOS gated by out_n ends that pulse once out is up.
The reset pull-down (hv, 8 um) acts on out against a keeper of 2 uA. Neither state draws current,
and no load fights the pull-downs, so vmax - VOUTC no longer matters. A 0.3/12 um bleeder returns
the diode node to vmax after each pulse, which stops a microsecond-long creep of the mirror's
leakage. The lv local inverter is the only lv part left, and it sees VOUTC alone.

The lone shifter in blk_drv (schematic, vmax 2.0 V, VOUTC 0.8 V) flips in 3.7 ns at ss_cold
(ss, 0 C), and a char deck showed 21 ns at VOUTC 0.7 V. Enable-to-gate delays in drv are at most
6.5 ns at ss_cold with VOUTC 0.8 V, against 7.9 ns before, and the static current of drv went from
4.9 to 4.0 nA at ff_hot.
