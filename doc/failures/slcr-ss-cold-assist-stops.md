# slcr: at ss_cold, whole-circuit runs stop where the assist hold ends

## What failed
At ss_cold, load_step stops with 'timestep too small' at 402.35 us, where the assist hold's timer
(XHOLD) trips 67 us after the falling step, and the wake from vo0 0.8 V stops at 331 to 345 us, where
the same timer trips after the wake's burst. The same decks pass at tt and ff_hot (signoff sim, the
drawn comparators and reference extracted, the rest schematic).

## Cause
Not found. With every node saved from 400 us on (load_step, ss_cold), the last accepted steps are
12 to 17 ns long and only the timer moves: its ramp crosses the trip level, the first output stage
is half-way (0.42 V) and the second has just started to fall. The next step, in which done and the
logic it drives would switch, fails Newton at every size down to 1e-19 s. Neither deck is paused and
resumed anywhere. ngspice keeps the failed iterate as the start of each retry, and the kit's MOS
models (PSP through OSDI) have no voltage limiting (notes on the simulator in doc/benches.rst), which
would explain why no smaller step recovers; no run has proved that.

## What was tried (each a load_step or wake run at ss_cold unless said)
- u and done at drawn-cell capacitance, a weak reset pull-up: the stop moved by less than 0.1 us.
- A snap from done back onto u; 5 fF from done's inverse onto u; an inverting Schmitt trigger as the
  output stage: the stops stayed, and with the Schmitt trigger blk_dly_hold itself stopped at tt.
- rshunt 1e12 and a start from power-on (uic) for the wake deck: no change at the hold's end.
- The reset of u made to wait for the ramp's discharge (XPv), and the output made three inverters
  with no feedback (dly_hold-runt-done.md): one load_step run with the wait and a single inverter
  reached its end (tR+ 8.71 us, 827 s of CPU); with the final cell the load step stopped at 402.35 us
  and the wake at 344.8 us (vS 0.15 V) and 331.0 us (vS 0.5 V), the wake's operating points now
  converging with rshunt 1e12.

## Fix
Open. The rows tr_rise, vo_undershoot, vo_overshoot, wake and wake_charged_cin stay on
signoff/pending at ss_cold with these runs as their reason.
