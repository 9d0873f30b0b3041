# zcd: hv common-gate front end out of headroom

## What failed
The first zcd used hv input devices with their sources on the sensed nodes. On the harvest side (sources
at vIN, 0.3 V) the trip read 13 mV against the 5 mV intended, and on the buck side 14 mV.

## Cause
The hv reference diode sat at vIN + 0.65 V (threshold plus body effect), which left the PMOS bias source
on a 1.0 V VOUTC in triode, and the hv pair ran in moderate inversion.

## Fix
lv input devices, each behind a matched hv protector whose gate is on VOUTC. LXB still reaches VBAT, but
the protector's source stops below VOUTC, so no lv device sees more than VOUTC.
