# logic: MI pulsed on as assist starts, with MOI 0.5 ns behind it

## What failed
The logic bench (`make logic`) misses the 5 ns dead time between MI and MOI when the logic starts
with CP_LD low, as in a wake from vO below 0.97 V. en_mi rises with ok (bias_ok high, PD low) and
falls again once the assist latch is set: 0.35 ns later, or 1.7 ns later when the mutex first grants
a harvest request from a charged CIN and CP_LD aborts that packet at once. The driver still turns MI
on for that long, 5 ns later, and MOI's enable has been given in the meantime, so MI turns off only
0.5 ns before MOI turns on (0.64 ns on the synthesised netlist).

| case | RTL | synthesised netlist |
|---|---|---|
| bias_ok rises with CP_LD low, CIN charged | miss | miss |
| bias_ok rises with CP_LD low, CIN below VMPP | passes (0.35 ns pulse, under the driver's 0.5 ns) | miss |
| PD release against CP_LD fall, 401 offsets of -10 to +10 ns | 271 misses (-10 to +3.5 ns) | 248 misses (-10 to +2.35 ns) |

## Cause
en_moi waits for mi_on to fall, and drv reads mi_on as en_mi or MI's gate high. A turn-on that is
still inside the driver when en_mi falls is in neither, so an enable pulse shorter than the driver's
delay reaches MI's gate after MOI has been enabled. In the bench's model the two switches miss each
other only by the sense delay; in silicon they overlap wherever MOI turns on faster than MI turns off.

The same path opens at the end of the assist hold, if CP_LD falls while MI's turn-on is on its way.
There the hold cell keeps assist from setting again until its done has fallen, 16 to 44 ns after run
(blk_dly_hold at ff_hot, tt and ss_cold, schematic, VOUTC 1.0 V). That is longer than MOI's turn-off
plus MI's turn-on in the model (10.5 ns), so the sweep "hold end against CP_LD fall" passes. With a
done that fell 8 ns after run, as in the cell's earlier design, 195 of its 1201 offsets missed.

## Fix
A turn-on of MI now runs until its gate is sensed on, and MOI's enable also waits for en_mi low:

```systemverilog
  sr_latch u_mi_pending (.s(en_mi & ~mi_gate), .r(mi_gate | rst), .q(mi_pending));

  assign en_mi  = ok & ((~assist & ~moi_on) | mi_pending);
  assign en_moi = ok & assist & ~mi_on & ~en_mi;
```

mi_gate is MI's gate sensed high without its enable: drv brings it out as one more output, an hv
inverter on VOUTC after its mi_off node (blk_drv prints gate_mi_ns, the delay from the gate's half
swing: 0.53 ns at tt, 0.88 ns at ss_cold, 0.34 ns at ff_hot, schematic). Once the gate is sensed on,
mi_on covers the rest of its turn-off. Power-down still drops en_mi at once through ok. en_moi needs
no such latch: it falls only when assist ends, after at least a hold time of CP_LD high, or with ok.

The first version of the fix held MOI's turn-on the same way (a second latch and a moi_gate
output). The logic bench passed with it, but its 84 cells leak more than the 72 before: idle at tt
gave i_pd 5.10 nA against the row's 5 nA (i_ctl 28.2 nA). With MI's latch alone ctl has 80 cells:
i_pd 4.84 nA, i_ctl 27.8 nA (idle, tt); load_step at tt gives tR+ 8.86 us and the wake from vO 0.8 V
108.0 us, as before (signoff sim, comparators and reference extracted, the rest schematic).

A smaller change in ctl alone, MI held off while CP_LD is low and no packet is in flight, was tried
first: it deadlocks when the mutex grants a harvest request at the start (MI never turns on, so the
packet never starts and never releases the mutex), and left 350 misses.

With the fix the bench gives 0 misses in 48,478 checks (24,239 each on the RTL and on its
synthesised netlist).
