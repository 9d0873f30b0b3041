# dly_eb: (vB - vO) x tEB off by -30 % at ff_hot

## What failed
The product read 0.26 V us at ff_hot, 0.40 at tt and 0.57 at ss_cold; the ramp current was 20 to
35 % above the intended quarter of the timing current, and more so at ff_hot.

## Cause
The lv NMOS mirror (L 1 um) gains about 0.8 % of current per 10 mV of VDS. Its diode sat at
0.13-0.26 V, its copy at gp, 0.1-0.3 V higher, most at ff_hot. A copy of the switch above the
copy did not help: the switch runs in triode, so it does not set its source voltage.

## Fix
A cascode on the copy whose gate is a diode on nd, fed by a quarter of the timing current at the
same density, holds the copy's drain at nd. The diode's current is part of the mirrored current,
so the ratios stay set by widths. The resistor went from 600 to 300 kOhm with the ramp current at
a quarter, which also cut the charge that nr and db give up at the start (R times their
capacitance). Product now 0.337, 0.447, 0.590 V us at ff_hot, tt, ss_cold.
