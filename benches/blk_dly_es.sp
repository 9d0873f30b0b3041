* blk_dly_es: dly_es at voutc 1.0, 0.9 and 1.1 V, two runs 200 ns apart; prints tes_us, tes_09_us, tes_11_us, tes2_us, tfall_ns, e_run_pj, i_idle_na, cpu_s

* one cell per supply; each cell's voutc pin through its own 1 Ohm and ammeter,
* its start from an sg13g2_buf_1 and its done into an sg13g2_inv_1 on a separate supply
.param tr1=0.5u tf1=3.7u tr2=3.9u tf2=7.1u

.subckt es_bench vsup v=1.0
Rcell vsup cell_a 1
Vcell cell_a cell_in 0
Rdrv vsup drv_sup 1
Vst st_src 0 pwl(0 0 {tr1} 0 {tr1+1n} {v} {tf1} {v} {tf1+1n} 0 {tr2} 0 {tr2+1n} {v} {tf2} {v} {tf2+1n} 0)
Rst st_src st_a 100
Xdrv start st_a drv_sup 0 sg13g2_buf_1
Xdut start done cell_in 0 dly_es
Xld done_b done drv_sup 0 sg13g2_inv_1
.ends es_bench

V10 s10 0 1.0
X10 s10 es_bench v=1.0
V09 s09 0 0.9
X09 s09 es_bench v=0.9
V11 s11 0 1.1
X11 s11 es_bench v=1.1

.options method=gear reltol=1e-4
.tran 1n 40u
.save v(x10.start) v(x10.done) v(x09.start) v(x09.done) v(x11.start) v(x11.done) i(v.x10.vcell)
+ v(x10.xdut.vc) v(x10.xdut.vref) v(x10.xdut.o1) v(x10.xdut.trip) v(x10.xdut.en)

.control
run
meas tran t10 trig v(x10.start) val=0.5 rise=1 targ v(x10.done) val=0.5 rise=1
meas tran t10b trig v(x10.start) val=0.5 rise=2 targ v(x10.done) val=0.5 rise=2
meas tran t09 trig v(x09.start) val=0.45 rise=1 targ v(x09.done) val=0.45 rise=1
meas tran t11 trig v(x11.start) val=0.55 rise=1 targ v(x11.done) val=0.55 rise=1
meas tran tf10 trig v(x10.start) val=0.5 fall=1 targ v(x10.done) val=0.5 fall=1
meas tran q_run integ i(v.x10.vcell) from=0.45u to=3.85u
meas tran i_idle avg i(v.x10.vcell) from=30u to=40u
meas tran i_idle0 avg i(v.x10.vcell) from=0.05u to=0.45u
let tes_us = t10*1e6
let tes2_us = t10b*1e6
let tes_09_us = t09*1e6
let tes_11_us = t11*1e6
let tfall_ns = tf10*1e9
let dv09 = abs(t09/t10-1)
let dv11 = abs(t11/t10-1)
let tes_vdep_pct = 100*(dv09+dv11+abs(dv09-dv11))/2
let e_run_pj = q_run*1.0*1e12
let i_idle_na = i_idle*1e9
print tes_us tes2_us tes_09_us tes_11_us tes_vdep_pct tfall_ns e_run_pj i_idle_na
meas tran vref_v find v(x10.xdut.vref) at=2u
rusage time
.endc
.end
