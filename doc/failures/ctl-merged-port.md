# ctl: zcd_sel floating, 1.6 uA drawn from VOUTC

## What failed
Before start-up the whole circuit drew 1.6 uA from VOUTC, and zcd_sel sat at 0.52 V.

## Cause
zcd_sel and burst are the same logic signal. Yosys merged them onto one net, and the netlister named the
net after one port and left the other port of the subcircuit unconnected, so zcd's select input floated
and its input gates conducted.

## Fix
The netlister drives any output port that shares a net with another port through a kit buffer cell, and
refuses an input port that shares a net. A test covers both cases.
