# slcr: a quiet step longer than 1 us ends the run at CP_MPP's edge

## What failed
To let the static and idle benches cross the quiet parts of a harvest cycle in fewer points, the
static deck was run at tt, vs 0.5 V with steps of up to 10 us (signoff sim, schematic). It stopped with
'timestep too small' at 283.5 us, the step in which CP_MPP rises as vIN reaches VMPP; the last
accepted steps were 1.5 to 3 us long.

## Cause
Not found. Each run below is the same deck with one part of the die changed (tt, steps up to 10 us):

| change | result |
|---|---|
| none | stopped at 283.5 us, CP_MPP's edge |
| CP_MPP's output replaced by a 1 ns edge from a source, through a buffer | passed that edge and ten packets, stopped at 898 us |
| MGB's enable cut at drv | stopped at 283.5 us |
| as above, and dly_es's start or zcd's enable cut | stopped at 283.5 and 284.4 us |
| a Schmitt trigger between CP_MPP and ctl | stopped at 284.4 us |
| CP_MPP's output buffered by an ideal amplifier, no load back on it | stopped at 283.5 us |
| every output of ctl cut, with and without that amplifier | stopped at 287.6 and 288.6 us |
| ctl's cmpp input held low, CP_MPP flipping alone | ran to 10 ms in 48 s |
| 100 fF on CP_MPP's latch nodes | the edge moved to 401 us and the run stopped there |
| ctl alone, cmpp from a smooth source with 2 us to 2 ns edges | passed |
| CP_MPP and ctl alone, vIN ramped through the trip | passed |

The step fails whenever ctl's latches change state inside the running die in a step of a few
microseconds whose start gives no warning of the edge; the same edge from a source with a breakpoint
passes, and so do ctl and CP_MPP on their own. After the failed step ngspice restarts Newton from its
last iterate, which the kit's OSDI MOS models do not limit (notes on the simulator in doc/benches.rst),
and no smaller step recovers.

## Fix
None in the circuit. The benches keep steps of at most 1 us wherever an edge can come while the circuit
is quiet, and reach each phase that makes a figure with `stop when` and bench currents that are
switched off before the regulator acts on its own (doc/benches.rst).
