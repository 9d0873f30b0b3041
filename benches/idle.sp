* idle: 20 nA load harvesting at vS from a charged CIN, two packets at the maximum-power point, then power-down; prints controller currents, harvested power, packets, the lv boundary peak, cpu_s
.include ../cells/slcr.spice
.include board.spice

XDUT VIN LXA LXB VOUT VBAT VOUTC VBATC 0 PD VREFO VREFLD VMPP slcr
* power-down at 8.5 ms, at least 2 ms after the second packet's re-arm wait; a breakpoint of its own,
* since a power-down edge set during the run is taken in one step and that step does not converge
XBRD VIN LXA LXB VOUT VBAT VOUTC VBATC PD VREFO VREFLD VMPP 0 board vdd={vdd} vs={vs} pd_until=20u pd_again=8.5m
Iload VOUT 0 20n

* bench current that recharges CIN between packets; zero for the last 2 mV before VMPP
Iset_vin 0 VIN pwl(0 0 1 0)

* CIN charged to vS by an earlier power-down: harvesting must come back to VMPP
.ic v(VOUT)=1.0 v(VIN)={vs} v(VBAT)={vdd}
* an operating point with PD high, where every latch is reset, starts the run; nanoamp branches need
* abstol below 1 pA; 10 TOhm from every node to ground (rshunt) lets that operating point converge,
* for at most 0.1 pA a node
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 gmin=1e-15 rshunt=1e13 klu
* steps of at most 1 us: longer ones ended runs where a comparator edge sets off the logic
.tran 2n 11.5m 0 1u
.save v(VOUT) v(VIN) v(PD) v(XDUT.burst) v(XDUT.bias_ok) v(XDUT.g_mgb) v(XDUT.cmpp) v(XDUT.ra_start)
+ i(v.xbrd.vaout) i(v.xbrd.vabat) i(v.xbrd.vain) v(xbrd.teg)
* the lv boundary nodes and the lv rail, for their peak (measure.lv_peak)
.save v(VOUTC) v(XDUT.xeb.en) v(XDUT.xzcd.en_h) v(XDUT.xzcd.en_b) v(XDUT.xhold.vx) v(XDUT.xhold.u)
+ v(XDUT.xhold.pr) v(XDUT.xra.vx) v(XDUT.xra.u) v(XDUT.xra.pr) v(XDUT.xzcd.xfeh.s0)
+ v(XDUT.xzcd.xfeh.s1) v(XDUT.xzcd.xfeh.s2) v(XDUT.xzcd.xfeb.s0) v(XDUT.xzcd.xfeb.s1)
+ v(XDUT.xzcd.xfeb.s2) v(XDUT.en_mi) v(XDUT.xdrv.en_mi_n) v(XDUT.en_moi) v(XDUT.xdrv.en_moi_n)
+ v(XDUT.en_mgb) v(XDUT.xdrv.en_mgb_n) v(XDUT.en_mb) v(XDUT.xdrv.en_mb_n) v(XDUT.en_mob)
+ v(XDUT.xdrv.en_mob_n) v(XDUT.en_md) v(XDUT.xdrv.en_md_n)

.control
* a run that fails to converge ends here: each stop condition is checked after its resume
* from vS: the packets that bring vIN below VMPP, until CP_MPP has fallen
stop when v(xdut.bias_ok) > 0.5
run
if v(xdut.bias_ok)[length(time)-1] <= 0.5
  quit
end
let i_vin = 75n*50
let v_mpp = 0.59*v(xbrd.teg)[0]
let v_near = v_mpp - 2m
delete all
stop when v(vin) < $&v_mpp
resume
if v(vin)[length(time)-1] >= $&v_mpp
  quit
end
delete all
stop when v(xdut.cmpp) < 0.5
resume
if v(xdut.cmpp)[length(time)-1] >= 0.5
  quit
end

* two cycles: CIN recharged at 50 mV/ms to 2 mV under VMPP, then by the source alone to the packet
let cycle = 0
while cycle < 2
  let t_now = time[length(time)-1]
  let t_on = t_now + 1n
  alter @iset_vin[pwl] = [ 0 0 $&t_now 0 $&t_on $&i_vin 1 $&i_vin ]
  delete all
  stop when v(vin) > $&v_near
  resume
  if v(vin)[length(time)-1] <= $&v_near
    quit
  end
  let t_now = time[length(time)-1]
  let t_on = t_now + 1n
  alter @iset_vin[pwl] = [ 0 0 $&t_now $&i_vin $&t_on 0 1 0 ]
  delete all
  stop when v(xdut.cmpp) > 0.5
  resume
  if v(xdut.cmpp)[length(time)-1] <= 0.5
    quit
  end
  delete all
  stop when v(xdut.ra_start) > 0.5
  resume
  if v(xdut.ra_start)[length(time)-1] <= 0.5
    quit
  end
  delete all
  stop when v(xdut.ra_start) < 0.5
  resume
  if v(xdut.ra_start)[length(time)-1] >= 0.5
    quit
  end
  let cycle = cycle + 1
end

* the source alone until power-down, then power-down to the end of the run
delete all
resume

write idle.raw
let vs_v = v(xbrd.teg)[0]
echo "vs_v = $&vs_v"
* CPU seconds of this ngspice process
echo cpu_s = `awk 'BEGIN{p="self"; while(n<6){n++; f="/proc/" p "/stat"; getline l < f; close(f); split(l,a," "); if(a[2]=="(ngspice)"){printf "%.2f",(a[14]+a[15]+a[16]+a[17])/100; exit}; p=a[4]}}'`
.endc
.end
