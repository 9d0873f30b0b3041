# zcd: 2.3 uA drawn while disabled at ff 70 C

## What failed
blk_zcd at ff_hot read 14 uA for four disabled detectors.

## Cause
The gate-bias node floated up once its bias was cut and turned the pair on, and the 40 um lv pair
whose source sits on ground leaks about 10 nA/um at VGS 0 at ff 70 C.

## Fix
A clamp holds the gate bias at ground while disabled, and a PMOS header unpowers the whole front end.
The disabled current is now 2 pA at tt and 86 pA at ff_hot for four detectors.
