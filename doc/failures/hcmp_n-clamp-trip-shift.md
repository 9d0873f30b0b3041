# hcmp_n: the off-node clamps shrank the hysteresis

## What failed
With the clamps added and the cross-coupled loads still 1.38 times the diodes, the trips
moved in from +-9.6 mV to +-6.6 mV at idle (13.2 mV of hysteresis, schematic, tt). A weaker
clamp kept about 18 mV but took 0.6 to 0.7 us on the burst ramp again.

## Cause
A clamp in weak inversion holds its node a little lower for every decade less current it
carries. As the input nears the trip, the clamp current falls towards zero and the off node
drifts down towards the diode level, where the diode and the cross-coupled device on that
node start to conduct. The latch then regenerates before the ideal ratio is reached.

## Fix
The shift is a fixed number of nUT wherever every device is in weak inversion, so the
cross-coupled ratio went up to 1.56 to bring the trips back near +-9 mV. At 250 nA the
former 5/3 um input devices left weak inversion and the burst hysteresis grew 20 % over the
idle one; the input pair is now 10/1.5 um (W/L 6.7 a side, still 30 um2), and the burst
hysteresis stays within 1.3 mV of the idle one. The trips now sit at 8.8 to 9.4 mV: each
millivolt more costs about 0.1 us of burst delay at ff_hot, where the rising delay leaves
8 ns of margin, so the ratio was not raised further.
