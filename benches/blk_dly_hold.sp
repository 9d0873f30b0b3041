* blk_dly_hold: dly_hold with ib 20 nA, run high, low 0.5 us after done, low 0.5 us mid-wait; a second cell
* with ib 0; a third whose done resets the latch that drives its run, as ctl's assist and re-arm latches do;
* prints t_hold_us, t_reset_us, t_hold2_us (after the mid-wait pulse), done_ib0_v, i_wait_na, i_off_na,
* loop_hold_us (set to run's fall through done), loop_rerise_v (largest of done and run from 1 us after
* that fall: 0 when the loop ends once), cpu_s

* the cell's voutc through an ammeter, run from an sg13g2_buf_1, done into an sg13g2_inv_1
.subckt hold_bench vsup ibias=20n
Rcell vsup cell_a 1
Vcell cell_a cell_in 0
Rdrv vsup drv_sup 1
* high at 1 us; low 0.5 us at 110 us; low 0.5 us again at 130.5 us, 20 us into the new wait
Vrun run_src 0 pwl(0 0 1u 0 1.001u 1 110u 1 110.001u 0 110.5u 0 110.501u 1 130.5u 1 130.501u 0 131u 0 131.001u 1 240u 1)
Rrun run_src run_a 100
Xdrv run run_a drv_sup 0 sg13g2_buf_1
* the bias block sinks ib out of the pin
Iib ib 0 {ibias}
Xdut run done ib cell_in 0 dly_hold
Xld done_b done drv_sup 0 sg13g2_inv_1
.ends hold_bench

* the loop: an sg13g2 NOR latch, set by a pulse at 1 us, reset by done (and once at the start)
.subckt loop_bench vsup ibias=20n
Rcell vsup cell_in 1
Rdrv vsup drv_sup 1
Vset set 0 pwl(0 0 1u 0 1.001u 1 1.2u 1 1.201u 0)
Vrst rst 0 pwl(0 1 0.5u 1 0.501u 0)
Xq run done rst runn drv_sup 0 sg13g2_nor3_1
Xqn runn set run drv_sup 0 sg13g2_nor2_1
Iib ib 0 {ibias}
Xdut run done ib cell_in 0 dly_hold
.ends loop_bench

Vsup s10 0 1.0
X2 s10 loop_bench ibias=20n
X1 s10 hold_bench ibias=20n
X0 s10 hold_bench ibias=0

.options method=gear reltol=1e-4
.tran 50n 240u
.save v(x2.run) v(x2.done) v(x1.run) v(x1.done) v(x0.done) v(x1.xdut.vx) v(x1.xdut.u) i(v.x1.vcell) i(v.x0.vcell)

.control
run
meas tran th1 trig v(x1.run) val=0.5 rise=1 targ v(x1.done) val=0.5 rise=1
meas tran trs trig v(x1.run) val=0.5 fall=1 targ v(x1.done) val=0.5 fall=1
meas tran th2 trig v(x1.run) val=0.5 rise=3 targ v(x1.done) val=0.5 rise=2
meas tran tlr when v(x2.run)=0.5 fall=1
let tla = tlr+1u
meas tran rr max v(x2.done) from=$&tla to=240u
meas tran rq max v(x2.run) from=$&tla to=240u
meas tran d0 max v(x0.done) from=0 to=240u
meas tran iw avg i(v.x1.vcell) from=2u to=40u
meas tran i0 avg i(v.x0.vcell) from=2u to=240u
let t_hold_us = th1*1e6
let t_reset_us = trs*1e6
let t_hold2_us = th2*1e6
let done_ib0_v = d0
let i_wait_na = iw*1e9
let i_off_na = i0*1e9
let loop_hold_us = (tlr-1u)*1e6
let loop_rerise_v = max(rr, rq)
print loop_hold_us loop_rerise_v
print t_hold_us t_reset_us t_hold2_us done_ib0_v i_wait_na i_off_na
rusage time
.endc
.end
