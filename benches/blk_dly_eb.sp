* blk_dly_eb: dly_eb at VOUTC 1.0 and 0.8 V with VBATC at vdd, 1.6 and 2.0 V, two runs 50 ns apart; prints tEB, (vB - vO) tEB and ipk for each, run and idle current, lv span, cpu_s

.param tr1=0.5u tw=1.5u tgap=50n
.param tf1={tr1+tw} tr2={tf1+tgap} tf2={tr2+tw}

* one cell per supply pair: battery and rail each behind 1 Ohm and an ammeter,
* start from an sg13g2_buf_1 on the rail, done into an sg13g2_inv_1
.subckt eb_bench vo=1.0 vb=1.8
Vbat bat 0 {vb}
Rbat bat vbat_a 1
Vabat vbat_a vbatc 0
Vout out 0 {vo}
Rout out vout_a 1
Vaout vout_a voutc 0
Rlog out vlog 1
Vst st_src 0 pwl(0 0 {tr1} 0 {tr1+1n} {vo} {tf1} {vo} {tf1+1n} 0 {tr2} 0 {tr2+1n} {vo} {tf2} {vo} {tf2+1n} 0)
Rst st_src st_a 100
Xdrv start st_a vlog 0 sg13g2_buf_1
Xdut start done vbatc voutc 0 dly_eb
Xld done_b done vlog 0 sg13g2_inv_1
.ends eb_bench

X10v eb_bench vo=1.0 vb={vdd}
X10l eb_bench vo=1.0 vb=1.6
X10h eb_bench vo=1.0 vb=2.0
X08v eb_bench vo=0.8 vb={vdd}
X08l eb_bench vo=0.8 vb=1.6
X08h eb_bench vo=0.8 vb=2.0

.options method=gear reltol=1e-4
.tran 1n 40u 0 5n
.save i(v.x10v.vabat) i(v.x10v.vaout)
+ v(x10v.start) v(x10v.done) v(x10v.vbatc) v(x10v.voutc)
+ v(x10l.start) v(x10l.done) v(x10l.vbatc) v(x10l.voutc)
+ v(x10h.start) v(x10h.done) v(x10h.vbatc) v(x10h.voutc)
+ v(x08v.start) v(x08v.done) v(x08v.vbatc) v(x08v.voutc)
+ v(x08l.start) v(x08l.done) v(x08l.vbatc) v(x08l.voutc)
+ v(x08h.start) v(x08h.done) v(x08h.vbatc) v(x08h.voutc)
+ v(x10v.xdut.nr) v(x10v.xdut.gp) v(x10v.xdut.db) v(x10v.xdut.vc) v(x10v.xdut.vcas) v(x10v.xdut.trip)
+ v(x10l.xdut.nr) v(x10l.xdut.gp) v(x10l.xdut.db) v(x10l.xdut.vc) v(x10l.xdut.vcas) v(x10l.xdut.trip)
+ v(x10h.xdut.nr) v(x10h.xdut.gp) v(x10h.xdut.db) v(x10h.xdut.vc) v(x10h.xdut.vcas) v(x10h.xdut.trip)
+ v(x08v.xdut.nr) v(x08v.xdut.gp) v(x08v.xdut.db) v(x08v.xdut.vc) v(x08v.xdut.vcas) v(x08v.xdut.trip)
+ v(x08l.xdut.nr) v(x08l.xdut.gp) v(x08l.xdut.db) v(x08l.xdut.vc) v(x08l.xdut.vcas) v(x08l.xdut.trip)
+ v(x08h.xdut.nr) v(x08h.xdut.gp) v(x08h.xdut.db) v(x08h.xdut.vc) v(x08h.xdut.vcas) v(x08h.xdut.trip)
+ v(x10v.xdut.kg) v(x10v.xdut.kc) v(x10h.xdut.kg) v(x10h.xdut.kc) v(x08h.xdut.kg) v(x08h.xdut.kc)

.control
run

* tEB of each cell, first run and the run 50 ns after it
foreach cell x10v x10l x10h x08v x08l x08h
  let half = v({$cell}.voutc)[0] / 2
  meas tran t1_{$cell} trig v({$cell}.start) val=$&half rise=1 targ v({$cell}.done) val=$&half rise=1
  meas tran t2_{$cell} trig v({$cell}.start) val=$&half rise=2 targ v({$cell}.done) val=$&half rise=2
  meas tran vb_{$cell} avg v({$cell}.vbatc) from=0.5u to=0.8u
  meas tran vo_{$cell} avg v({$cell}.voutc) from=0.5u to=0.8u
end

* (vB - vO) tEB in V us, and ipk = (vB - vO) tEB / L with L 100 uH
let teb_us = t1_x10v * 1e6
let teb2_us = t2_x10v * 1e6
let vt_product_vus = (vb_x10v - vo_x10v) * t1_x10v * 1e6
let vt2_product_vus = (vb_x10v - vo_x10v) * t2_x10v * 1e6
let vt_10_16_vus = (vb_x10l - vo_x10l) * t1_x10l * 1e6
let vt_10_20_vus = (vb_x10h - vo_x10h) * t1_x10h * 1e6
let vt_08_vus = (vb_x08v - vo_x08v) * t1_x08v * 1e6
let vt_08_16_vus = (vb_x08l - vo_x08l) * t1_x08l * 1e6
let vt_08_20_vus = (vb_x08h - vo_x08h) * t1_x08h * 1e6
let vt2_08_20_vus = (vb_x08h - vo_x08h) * t2_x08h * 1e6
let ipk_ma = vt_product_vus * 10
let ipk_10_16_ma = vt_10_16_vus * 10
let ipk_10_20_ma = vt_10_20_vus * 10
let ipk_08_ma = vt_08_vus * 10
let ipk_08_16_ma = vt_08_16_vus * 10
let ipk_08_20_ma = vt_08_20_vus * 10
print teb_us teb2_us vt_product_vus vt2_product_vus vt_10_16_vus vt_10_20_vus
print vt_08_vus vt_08_16_vus vt_08_20_vus vt2_08_20_vus
print ipk_ma ipk_10_16_ma ipk_10_20_ma ipk_08_ma ipk_08_16_ma ipk_08_20_ma

* fall of done after start, run and idle current (VOUTC 1.0 V, vB = vdd)
meas tran tf trig v(x10v.start) val=0.5 fall=1 targ v(x10v.done) val=0.5 fall=1
meas tran qb integ i(v.x10v.vabat) from=0.5u to=0.8u
meas tran qo integ i(v.x10v.vaout) from=0.5u to=0.8u
meas tran ib_idle avg i(v.x10v.vabat) from=30u to=40u
meas tran io_idle avg i(v.x10v.vaout) from=30u to=40u
let tfall_ns = tf * 1e9
let i_run_ua = (qb + qo) / 0.3u * 1e6
let i_idle_na = (ib_idle + io_idle) * 1e9
print tfall_ns i_run_ua i_idle_na

* widest span between any two nodes that an lv device touches, over every cell
let lv_peak_v = 0
foreach cell x10v x10l x10h x08v x08l x08h
  let hi = v({$cell}.voutc)
  let lo = 0 * hi
  foreach node start done xdut.nr xdut.gp xdut.db xdut.vc xdut.vcas xdut.trip
    let x = v({$cell}.{$node})
    let hi = (hi + x + abs(hi - x)) / 2
    let lo = (lo + x - abs(lo - x)) / 2
  end
  let span = vecmax(hi - lo)
  let lv_peak_v = (lv_peak_v + span + abs(lv_peak_v - span)) / 2
end
print lv_peak_v
rusage time
.endc
.end
