# model: the block decks ran their transient twice

## What failed
blk_timers printed every measure twice, and its own cpu_s (12.8 s) was half of the CPU time that
/usr/bin/time gave the ngspice process (24.8 s). blk_loops cost twice what it should.

## Cause
In batch mode (ngspice -b), a deck with both dot-measures that read the waveform (.meas ... find,
when, trig) and a .control section that says run simulates twice: once for the control section's
run, and again for the deck's own analysis, after which the dot-measures are printed a second time.
The cpu_s line, echoed inside the control section, comes between the two runs and so reads half. A
ten-line RC deck shows the same; with a dot-measure that only prints a parameter (param='...') it
runs once.

## Fix
The model's decks measure inside the control section (meas tran ...), with the times they need
passed in by .csparam, and have no dot-measures. Each now runs once and its cpu_s agrees with the
process's CPU time.
