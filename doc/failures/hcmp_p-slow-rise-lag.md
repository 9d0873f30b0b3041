# hcmp_p: rising trip lags 170-450 us on a 3 mV/ms creep (open)

## What failed
With vinp creeping up at 3 mV/ms, out rises 387 us (tt), 448 us (ss_cold) and 169 us
(ff_hot) after vinp crosses vinn; the target is 50 us.

## Cause
50 us of that creep is 0.15 mV of overdrive, whose imbalance current at 0.7 nA moves well
under 0.1 fC, while the off latch node needs several fC. The lag shows as a dynamic
rising trip of +0.5 to +1.35 mV, inside the 3 mV accuracy; the MPP error it causes is
negligible.

## Fix
Open, with the packet delay (same cause). A static trip set below vinn to hide the lag would
make the delay negative at the faster corners and move with the corner.
