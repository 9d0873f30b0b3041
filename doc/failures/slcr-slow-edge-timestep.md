# slcr: 'timestep too small' where a slow comparator edge starts the logic

## What failed
With the operating-point start in place (slcr-operating-point.md), static and idle at tt, vs 0.5 V,
stopped with 'timestep too small, trouble with node xdut.vmax' at 0.18 to 0.28 ms, and idle with KLU
at 23.2 ms. Each stop came while a comparator output moved slowly at nanoamps: the bias_ok detector's
current comparison in ref_na, or CP_MPP's latch node as vIN reached VMPP. load_step stopped the same
way at 0.61 ms, as dly_eb's comparator tripped in the first buck packets.

## Cause
Not found in full. What was run (standalone decks from the benches, tt):
- tighter or looser abstol (1e-13, 1e-12), itl4 50, maxord 2, trtol 30, chgtol 1e-14, vntol 1e-5:
  each still stopped, at the same or an earlier edge;
- vmax_sel replaced by an ideal 0.5 Ohm and 20 pF: the stop moved to node vbatc; with the 20 mOhm
  board ESRs raised to 1 Ohm it moved to the VBAT ammeter's branch current. The node that does not
  converge is the battery-side supply net, whose voltage has to settle to 0.2 mV while a step
  in the logic and drivers moves milliamps through the battery switch during Newton's iteration;
- steps of at most 1 us: idle ran past every such edge (to 55 ms, where that run was ended),
  where 5 us and 50 us steps stopped at the first CP_MPP edge.
In load_step, replacing the four MIM capacitors on vmax (each with the kit's fixed 55 mOhm in
series) by ideal ones, and switching to KLU, let the run pass the buck packet where it had stopped.

## Fix
static and idle take steps of at most 1 us (tmax), which makes each static run about 30 times longer
than the plan's estimate (doc/benches.rst); vmax is decoupled by hv NMOS gate capacitance instead of
MIM; the whole-circuit benches use KLU. The root cause stays open on signoff/pending.
