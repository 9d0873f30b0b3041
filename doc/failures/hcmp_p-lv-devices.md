# hcmp_p: lv devices leaked or left saturation at nA

## What failed
With lv NMOS output devices the cell drew about 1 nA more than its tail and bias diode at tt
(limit 2 nA in all); lv NMOS diode loads, tried for their small swing, do not saturate at
ff_hot.

## Cause
At nA the lv NMOS needs only 0.03 V VGS (tt) and less than 0.02 V at ff, 70 C, so an output
device whose gate sits on the "off" latch node (about 0.03 V) still conducts about 1 nA, and a
diode-connected one sits under 4 UT. lv logic on VOUTC leaks hundreds of pA at ff, 70 C.

## Fix
hv devices throughout: hv NMOS loads and pull-downs (0.4 V at nA), hv PMOS latch and output
gates. The cell draws 1.79-1.84 nA with its 1 nA bias diode over the corners.
