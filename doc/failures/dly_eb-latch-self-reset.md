# dly_eb: whole-circuit run stopped as the done latch reset its own input

## What failed
Whole-circuit load_step runs at tt stopped with 'timestep too small' in the buck burst. A cut-down
die placed one stop at dly_eb's trip, 0.51 to 0.54 us after MB turned on. At the stop the ramp had
just crossed its reference, the comparator output (trip, 2 fF) sat at mid-rail on the input of the
q/qn latch (minimum lv devices, 2 fF nodes), and the latch was already resetting the timer. With q,
qn and trip at 20 fF, every trip of one whole run passed.

## Cause
en came straight from q, so the latch disabled the comparator, pulled trip low and fired the two
kick capacitors (switch gate onto vcas, enb onto gp) within the few nanoseconds in which it was still
switching. A regenerative pair on nodes of a few fF undid its own cause inside one time step, while
the kicks moved the bias nodes of the same loop.

## Fix
- q and qn carry 15 fF, trip 15 fF, o1 5 fF, en and enb 5 fF, as a drawn cell would.
- en = NOR(sb, qd), where qd is q through two inverters: the timer, comparator and bias are reset
  only after the latch has switched.
- Each kick returns through its own 200 kOhm (rhigh) in about 10 ns, after Mgp (gp) and Mcr (vcas)
  already clamp, so no bias node is kicked as the latch switches.

blk_dly_eb at tt, ss_cold and ff_hot: the run 50 ns after the first gives the same tEB within
0.2 %. No whole-circuit run was made with this cell.
