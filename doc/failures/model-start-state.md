# model: comparators started high inside their hysteresis

## What failed
The model's load step fired a harvest packet at bias_ok, and its efficiency run a buck packet, where
the transistor load step fires none: vIN starts 2 mV under VMPP, and in the efficiency run vO
started at 0.985 V.

## Cause
At power-down release the model's comparators settled on the side of the middle of their
hysteresis. vIN 2 mV under VMPP lies above the middle of CP_MPP's band (+1.8 mV, -6.2 mV at tt),
so CP_MPP started high; vO 0.985 V lies below the middle of CP_LD's, so CP_LD started low and
asked for assist. In the transistor run CP_MPP stays low (cmpp never rises before the step).

## Fix
A comparator's output starts high only where its input is past the rising trip, as the transistor
run shows for CP_MPP. The efficiency run starts vO at 0.992 V, between CP_LD's rising trip and
CP_O's falling one, so that its packets drain into CO without an assist.
