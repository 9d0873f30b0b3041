# zcd: trip moved 10 mV with the sensed node's level

## What failed
With the lv front end, the harvest side (vIN 0.3 V) tripped at 13 mV and the buck side (ground) at
-1 mV, for one and the same design.

## Cause
The reference device was diode-connected, so its drain sat at its gate, while the sensing device's
drain sat on a PMOS diode. Their drain voltages differed by 0.2 V, and DIBL of the 0.5 um lv devices
turned that into about 10 mV of offset, of a sign that depends on the sensed level.

## Fix
A third device makes the gate bias; the reference and sensing devices now both drain into equal PMOS
diodes, so their drain voltages match at the trip.
