# dly_eb: slow and history-dependent start of the replica loop

## What failed
After the cascode went in, the loop took up to 100 ns to start at ss_cold (vB 1.6 V) or did not
start in 1.2 us at all: tEB rose 10 %, and a run 50 ns after the previous one differed from a
run after a long idle by up to 10 %.

## Cause
The cascode's gate bias comes from a copy of the loop's own current, so it starts at zero; and pb
starts with VSG = vB - VOUTC, only 0.6 V at vB 1.6 V, below the hv PMOS threshold at ss, 0 C. The
start then rested on the charge that db happened to hold from the previous run.

## Fix
Capacitive kicks at start: 25 fF from enb drops gp by about 0.3 V, 40 fF from the switch's gate
lifts the cascode bias by about 0.5 V; a 50 nA start-up current holds the cascode on until the
loop's copy takes over; the cascode bias is clamped to 0 while idle so every run starts alike.
A back-to-back run now differs from the first by less than 2.5 %.
