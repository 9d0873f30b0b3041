* static: 20 nA load; vO's extremes from the phases that make them, a harvest packet landing just under CP_O's rising trip and vO's fall onto CP_LD's falling trip with the assist after it; prints vo_min_v, vo_max_v, p_teg_pct, assist_entries, the lv boundary peak, cpu_s
.include ../cells/slcr.spice
.include board.spice

XDUT VIN LXA LXB VOUT VBAT VOUTC VBATC 0 PD VREFO VREFLD VMPP slcr
XBRD VIN LXA LXB VOUT VBAT VOUTC VBATC PD VREFO VREFLD VMPP 0 board vdd={vdd} vs={vs} pd_until=20u
Iload VOUT 0 20n

* bench currents that place vO and vIN; zero whenever the regulator runs on its own
Iset_vo 0 VOUT pwl(0 0 1 0)
Iset_vin 0 VIN pwl(0 0 1 0)

* vO between CP_LD's rising and CP_O's falling trip, so that both start in a known state; no packet
* before the bench moves vIN
.ic v(VOUT)=0.9925 v(VIN)={0.59*vs-40m} v(VBAT)={vdd}
* an operating point with PD high, where every latch is reset, starts each run; nanoamp branches
* need abstol below 1 pA; 10 TOhm from every node to ground (rshunt) lets that operating point
* converge, for at most 0.1 pA a node
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 gmin=1e-15 rshunt=1e13 klu
* steps of at most 1 us: longer ones ended runs where a comparator edge sets off the logic
.tran 2n 20m 0 1u
.save v(VOUT) v(VIN) i(v.xbrd.vain) v(XDUT.burst) v(XDUT.bias_ok) v(XDUT.co) v(XDUT.cld) v(XDUT.cmpp)
+ v(XDUT.g_mgb) v(XDUT.zc) v(xbrd.teg) v(VREFLD)
* the lv boundary nodes and the lv rail, for their peak (measure.lv_peak)
.save v(VOUTC) v(XDUT.xeb.en) v(XDUT.xzcd.en_h) v(XDUT.xzcd.en_b) v(XDUT.xhold.vx) v(XDUT.xhold.u)
+ v(XDUT.xhold.pr) v(XDUT.xra.vx) v(XDUT.xra.u) v(XDUT.xra.pr) v(XDUT.xzcd.xfeh.s0)
+ v(XDUT.xzcd.xfeh.s1) v(XDUT.xzcd.xfeh.s2) v(XDUT.xzcd.xfeb.s0) v(XDUT.xzcd.xfeb.s1)
+ v(XDUT.xzcd.xfeb.s2) v(XDUT.en_mi) v(XDUT.xdrv.en_mi_n) v(XDUT.en_moi) v(XDUT.xdrv.en_moi_n)
+ v(XDUT.en_mgb) v(XDUT.xdrv.en_mgb_n) v(XDUT.en_mb) v(XDUT.xdrv.en_mb_n) v(XDUT.en_mob)
+ v(XDUT.xdrv.en_mob_n) v(XDUT.en_md) v(XDUT.xdrv.en_md_n)

.control
* a run that fails to converge ends here: each stop condition is checked after its resume, since a
* resume after a failed step would start the analysis again from the beginning
* placing ramps on CO (200, 50 and 12.5 mV/ms up; 200 and 20 mV/ms down) and on CIN (200 mV/ms)
let i_vo = 110n*50
let i_vo_slow = i_vo/4
let i_up_fast = 4*i_vo
let i_dn_fast = -4*i_vo
let i_dn_slow = -i_vo/2.5
let i_vin = 75n*200

* this sample's CP_O rising trip, from ramps of vO at 50 and 12.5 mV/ms: its lag grows with the rate,
* and the straight line through the two gives the trip at zero rate; the slow ramp starts 10 mV
* under the fast one's trip, from below CP_O's falling trip
stop when v(xdut.bias_ok) > 0.5
run
if v(xdut.bias_ok)[length(time)-1] <= 0.5
  quit
end
let t_now = time[length(time)-1]
let t_on = t_now + 1n
alter @iset_vo[pwl] = [ 0 0 $&t_now 0 $&t_on $&i_vo 1 $&i_vo ]
delete all
stop when v(xdut.co) > 0.5
resume
if v(xdut.co)[length(time)-1] <= 0.5
  quit
end
let v_fast = v(vout)[length(time)-1]
let t_now = time[length(time)-1]
let t_on = t_now + 1n
alter @iset_vo[pwl] = [ 0 0 $&t_now $&i_vo $&t_on $&i_dn_fast 1 $&i_dn_fast ]
delete all
stop when v(xdut.co) < 0.5
resume
if v(xdut.co)[length(time)-1] >= 0.5
  quit
end
let v_go = v_fast - 10m
let t_now = time[length(time)-1]
let t_on = t_now + 1n
alter @iset_vo[pwl] = [ 0 0 $&t_now $&i_dn_fast $&t_on $&i_up_fast 1 $&i_up_fast ]
delete all
stop when v(vout) > $&v_go
resume
if v(vout)[length(time)-1] <= $&v_go
  quit
end
let t_now = time[length(time)-1]
let t_on = t_now + 1n
alter @iset_vo[pwl] = [ 0 0 $&t_now $&i_up_fast $&t_on $&i_vo_slow 1 $&i_vo_slow ]
delete all
stop when v(xdut.co) > 0.5
resume
if v(xdut.co)[length(time)-1] <= 0.5
  quit
end
let v_slow = v(vout)[length(time)-1]
let trip_co_v = (4*v_slow - v_fast)/3
echo "trip_co_fast_v = $&v_fast"
echo "trip_co_slow_v = $&v_slow"
echo "trip_co_v = $&trip_co_v"

* vO down under CP_O's falling trip and up again at 200 mV/ms to 1.5 mV under its rising trip; then vIN up at
* 200 mV/ms until CP_MPP fires, and the regulator alone until its packet has landed
let v_go = trip_co_v - 1.5m
let t_now = time[length(time)-1]
let t_on = t_now + 1n
alter @iset_vo[pwl] = [ 0 0 $&t_now $&i_vo_slow $&t_on $&i_dn_fast 1 $&i_dn_fast ]
delete all
stop when v(xdut.co) < 0.5
resume
if v(xdut.co)[length(time)-1] >= 0.5
  quit
end
let t_now = time[length(time)-1]
let t_on = t_now + 1n
alter @iset_vo[pwl] = [ 0 0 $&t_now $&i_dn_fast $&t_on $&i_up_fast 1 $&i_up_fast ]
delete all
stop when v(vout) > $&v_go
resume
if v(vout)[length(time)-1] <= $&v_go
  quit
end
let t_now = time[length(time)-1]
let t_on = t_now + 1n
alter @iset_vo[pwl] = [ 0 0 $&t_now $&i_up_fast $&t_on 0 1 0 ]
alter @iset_vin[pwl] = [ 0 0 $&t_now 0 $&t_on $&i_vin 1 $&i_vin ]
let t_max_phase = t_now
delete all
stop when v(xdut.cmpp) > 0.5
resume
if v(xdut.cmpp)[length(time)-1] <= 0.5
  quit
end
let t_now = time[length(time)-1]
let t_on = t_now + 1n
alter @iset_vin[pwl] = [ 0 0 $&t_now $&i_vin $&t_on 0 1 0 ]
let t_done = t_now + 30u
delete all
stop when time > $&t_done
resume
if time[length(time)-1] <= $&t_done
  quit
end

* vO pulled down, at 200 mV/ms to VREFLD and at 20 mV/ms on until CP_LD trips, then the regulator
* alone through the assist packets, until CP_LD is high again and the last packet has drained
let t_now = time[length(time)-1]
let t_on = t_now + 1n
alter @iset_vo[pwl] = [ 0 0 $&t_now 0 $&t_on $&i_dn_fast 1 $&i_dn_fast ]
let t_min_phase = t_now
let v_ref_ld = v(vrefld)[length(time)-1]
delete all
stop when v(vout) < $&v_ref_ld
resume
if v(vout)[length(time)-1] >= $&v_ref_ld
  quit
end
let t_now = time[length(time)-1]
let t_on = t_now + 1n
alter @iset_vo[pwl] = [ 0 0 $&t_now $&i_dn_fast $&t_on $&i_dn_slow 1 $&i_dn_slow ]
delete all
stop when v(xdut.cld) < 0.5
resume
if v(xdut.cld)[length(time)-1] >= 0.5
  quit
end
let t_now = time[length(time)-1]
let t_on = t_now + 1n
alter @iset_vo[pwl] = [ 0 0 $&t_now $&i_dn_slow $&t_on 0 1 0 ]
let t_own = t_now
delete all
stop when v(xdut.burst) > 0.5
resume
if v(xdut.burst)[length(time)-1] <= 0.5
  quit
end
delete all
stop when v(xdut.cld) > 0.5
resume
if v(xdut.cld)[length(time)-1] <= 0.5
  quit
end
let t_done = time[length(time)-1] + 5u
delete all
stop when time > $&t_done
resume
if time[length(time)-1] <= $&t_done
  quit
end

write static.raw
echo "t_max_phase_s = $&t_max_phase"
echo "t_min_phase_s = $&t_min_phase"
echo "t_own_s = $&t_own"
let vs_v = v(xbrd.teg)[0]
echo "vs_v = $&vs_v"
* CPU seconds of this ngspice process
echo cpu_s = `awk 'BEGIN{p="self"; while(n<6){n++; f="/proc/" p "/stat"; getline l < f; close(f); split(l,a," "); if(a[2]=="(ngspice)"){printf "%.2f",(a[14]+a[15]+a[16]+a[17])/100; exit}; p=a[4]}}'`
.endc
.end
