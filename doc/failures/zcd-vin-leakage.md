# zcd: the disabled harvest front end drew the source's current from VIN

## What failed
static at ff_hot, vS 0.5 V: after the first harvest packet the VIN pin drew 280 nA at vIN 0.235 V,
more than the source gives there, so CIN never reached VMPP again (slcr-vin-leakage-ff-hot.md).

## Cause
The front ends' hv protectors (XMP0-XMP2) had their gates on VOUTC, so they stayed on while the
zcd was disabled. VIN then reached XM1, a 40 um lv NMOS diode whose gate the disable clamp holds at
ground: with VGS 0 and VDS = vIN it leaks, 13 nA at tt and 290 nA at ff 70 C (blk_zcd, i_vin_off_na).
The power switches themselves leak about 1 nA there (MGB off at ff 70 C, VDS 0.235 V: 1.1 nA).

## Fix
The protectors' gates are on the front end's enable, which is VOUTC while enabled: disabled, they
cut the front end off VIN and LX, and three small clamps hold their sources at ground (left
floating, the whole circuit's power-down operating point stopped converging at ss_cold). blk_zcd
prints i_vin_off_na: 1.4 pA at tt, 0.15 nA at ff_hot; the trip voltages at tt and ff_hot are
unchanged to 0.01 mV.
