* blk_dly_eb: dly_eb with VBATC from vdd behind 1 Ohm and VOUTC 1.0 V, two runs 50 ns apart; prints teb_us, teb2_us, vt_product_vus, vt2_product_vus, tfall_ns, i_run_ua, i_idle_na, lv_peak_v, cpu_s

.param tr1=0.5u tw=1.2u tgap=50n
.param tf1={tr1+tw} tr2={tf1+tgap} tf2={tr2+tw}

* battery and rail, each pin through an ammeter
Vbat bat 0 {vdd}
Rbat bat vbat_a 1
Vabat vbat_a vbatc 0
Vout out 0 1.0
Rout out vout_a 1
Vaout vout_a voutc 0
Rlog out vlog 1

* start from an sg13g2_buf_1 on VOUTC, done into an sg13g2_inv_1
Vst st_src 0 pwl(0 0 {tr1} 0 {tr1+1n} 1 {tf1} 1 {tf1+1n} 0 {tr2} 0 {tr2+1n} 1 {tf2} 1 {tf2+1n} 0)
Rst st_src st_a 100
Xdrv start st_a vlog 0 sg13g2_buf_1
Xdut start done vbatc voutc 0 dly_eb
Xld done_b done vlog 0 sg13g2_inv_1

.options method=gear reltol=1e-4
.tran 1n 40u
.save v(start) v(done) v(vbatc) v(voutc) i(vabat) i(vaout)
+ v(xdut.nr) v(xdut.gp) v(xdut.nd) v(xdut.vc) v(xdut.vref) v(xdut.db) v(xdut.trip)
+ v(xdut.vcas) v(xdut.gp_m) v(xdut.gp_c) v(xdut.sw_g) v(xdut.vcr)

.control
run
meas tran t1 trig v(start) val=0.5 rise=1 targ v(done) val=0.5 rise=1
meas tran t2 trig v(start) val=0.5 rise=2 targ v(done) val=0.5 rise=2
meas tran tf trig v(start) val=0.5 fall=1 targ v(done) val=0.5 fall=1
meas tran vb_run avg v(vbatc) from=0.5u to=0.8u
meas tran vo_run avg v(voutc) from=0.5u to=0.8u
meas tran qb integ i(vabat) from=0.5u to=0.8u
meas tran qo integ i(vaout) from=0.5u to=0.8u
meas tran ib_idle avg i(vabat) from=30u to=40u
meas tran io_idle avg i(vaout) from=30u to=40u
meas tran nr_run find v(xdut.nr) at=0.8u
meas tran gp_run find v(xdut.gp) at=0.8u
meas tran nd_run find v(xdut.nd) at=0.8u
meas tran db_run find v(xdut.db) at=0.8u
let teb_us = t1*1e6
let teb2_us = t2*1e6
let tfall_ns = tf*1e9
let vt_product_vus = (vb_run-vo_run)*t1*1e6
let vt2_product_vus = (vb_run-vo_run)*t2*1e6
let i_run_ua = (qb+qo)/0.3u*1e6
let i_idle_na = (ib_idle+io_idle)*1e9
* span of every node that an lv device touches, hv-side boundary nodes included
let hi = v(voutc)
let lo = 0*v(voutc)
let x = v(xdut.nd)
let hi = (hi+x+abs(hi-x))/2
let lo = (lo+x-abs(lo-x))/2
let x = v(xdut.gp)
let hi = (hi+x+abs(hi-x))/2
let lo = (lo+x-abs(lo-x))/2
let x = v(xdut.vc)
let hi = (hi+x+abs(hi-x))/2
let lo = (lo+x-abs(lo-x))/2
let x = v(xdut.vref)
let hi = (hi+x+abs(hi-x))/2
let lo = (lo+x-abs(lo-x))/2
let x = v(xdut.trip)
let hi = (hi+x+abs(hi-x))/2
let lo = (lo+x-abs(lo-x))/2
let x = v(xdut.vcas)
let hi = (hi+x+abs(hi-x))/2
let lo = (lo+x-abs(lo-x))/2
let x = v(xdut.gp_m)
let hi = (hi+x+abs(hi-x))/2
let lo = (lo+x-abs(lo-x))/2
let x = v(xdut.gp_c)
let hi = (hi+x+abs(hi-x))/2
let lo = (lo+x-abs(lo-x))/2
let x = v(xdut.sw_g)
let hi = (hi+x+abs(hi-x))/2
let lo = (lo+x-abs(lo-x))/2
let x = v(done)
let hi = (hi+x+abs(hi-x))/2
let lo = (lo+x-abs(lo-x))/2
let x = v(start)
let hi = (hi+x+abs(hi-x))/2
let lo = (lo+x-abs(lo-x))/2
let x = v(xdut.vcr)
let hi = (hi+x+abs(hi-x))/2
let lo = (lo+x-abs(lo-x))/2
let lv_peak_v = vecmax(hi-lo)
print teb_us teb2_us vt_product_vus vt2_product_vus tfall_ns i_run_ua i_idle_na lv_peak_v
rusage time
.endc
.end
