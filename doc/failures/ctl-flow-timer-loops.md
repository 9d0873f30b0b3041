# ctl flow: the timer dropped set and reset paths at the latch loops

## What failed
The first SDC of the flow disabled one arc in each SR latch and in the mutex, and the arcs by which
a latch's state only enables another latch. With those cuts every loop of ctl was broken, yet
OpenSTA still reported 23 combinational loops and broke each of them at an arc of its own choice.
report_checks found no path through u_drain.u_q/A (rearm ends drain, so zc ends a harvest drain),
u_b_energize.u_q/A (eb_done ends a buck energize) or u_energize.u_q/A, so the slack left these
paths out. With sta_dynamic_loop_breaking the paths came back, but every arc that the timer had
broken carried no delay (0.0002 ns through u_energize.u_q and through the set gate of u_assist),
and in the flow's timing-driven global placement the same setting took 407 s and 22 GB before the
resizer stopped with RSZ-1008 (FixedDelay conversion out of range: INF).

A second attempt kept the latches and the mutex with set_dont_touch. global_connect skips such
instances (ODB-0383), and all 20 latch and mutex gates were routed without VDD and VSS.

## Cause
The installed OpenSTA levels its graph on every arc and ignores set_disable_timing while it looks
for loops, so a disabled arc does not keep it from breaking a loop elsewhere. The search then skips
the arcs it broke, and the delay calculation leaves them out.

## Fix
The SDC still disables the cut arcs and notes each one (22 in all). The flow's own steps time with
them and so still miss the paths that the timer breaks; with budgets of 8 and 40 ns they have
nothing to repair. The
sign-off timing (rtl/flow/slack.tcl) moves each cut input onto a net of its own and puts a gate of
the same kind on the old net, so the routed netlist keeps its loads and the timer finds no loop;
check_setup -loops must then report none. No instance is dont_touch; SKIP_PIN_SWAP and
SKIP_GATE_CLONING keep the resizer from moving a cut. On the same routed layout (make flow, slow
corner) the worst slack reads 5.90 ns with the timer's own loop breaking, 4.20 ns with
sta_dynamic_loop_breaking and 3.59 ns with the cuts in the netlist. The flow takes about 60 s of CPU
with two threads.
