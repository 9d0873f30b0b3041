* wake: power-down released with vO at vo0 and CIN charged to vS; prints the time until vO settles in its window, vO's peak, the lv boundary peak, cpu_s
.include ../cells/slcr.spice
.include board.spice

.param vo0=0.8

XDUT VIN LXA LXB VOUT VBAT VOUTC VBATC 0 PD VREFO VREFLD VMPP slcr
XBRD VIN LXA LXB VOUT VBAT VOUTC VBATC PD VREFO VREFLD VMPP 0 board vdd={vdd} vs={vs} pd_until=20u
Iload VOUT 0 20n

* a long power-down: CIN has charged to the open-circuit voltage
.ic v(VOUT)={vo0} v(VIN)={vs} v(VBAT)={vdd}
* an operating point with PD high, where every latch is reset, starts the run; nanoamp branches need
* abstol below 1 pA; 1 TOhm from every node to ground (rshunt), at most 1 pA a node, lets that
* operating point converge at ss_cold with vO at 0.8 V, where 10 TOhm did not (the time to settle
* does not move with a pA)
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 gmin=1e-15 rshunt=1e12 klu
.tran 2n 1.5m 0 500n
.save v(VOUT) v(VIN) v(LXA) v(LXB) v(XDUT.vmax) v(XDUT.bias_ok) v(XDUT.cld) v(XDUT.co) v(XDUT.cmpp)
+ v(XDUT.burst) i(v.xbrd.vl) v(PD)
* the lv boundary nodes and the lv rail, for their peak (measure.lv_peak)
.save v(VOUTC) v(XDUT.xeb.en) v(XDUT.xzcd.en_h) v(XDUT.xzcd.en_b) v(XDUT.xhold.vx) v(XDUT.xhold.u)
+ v(XDUT.xhold.pr) v(XDUT.xra.vx) v(XDUT.xra.u) v(XDUT.xra.pr) v(XDUT.xzcd.xfeh.s0)
+ v(XDUT.xzcd.xfeh.s1) v(XDUT.xzcd.xfeh.s2) v(XDUT.xzcd.xfeb.s0) v(XDUT.xzcd.xfeb.s1)
+ v(XDUT.xzcd.xfeb.s2) v(XDUT.en_mi) v(XDUT.xdrv.en_mi_n) v(XDUT.en_moi) v(XDUT.xdrv.en_moi_n)
+ v(XDUT.en_mgb) v(XDUT.xdrv.en_mgb_n) v(XDUT.en_mb) v(XDUT.xdrv.en_mb_n) v(XDUT.en_mob)
+ v(XDUT.xdrv.en_mob_n) v(XDUT.en_md) v(XDUT.xdrv.en_md_n)

.control
* a run that fails to converge ends here: each stop condition is checked after its resume
* run until the reference is up and 100 us more, then until any assist has ended and 20 us more
stop when v(xdut.bias_ok) > 0.5
run
if v(xdut.bias_ok)[length(time)-1] <= 0.5
  quit
end
let t_check = time[length(time)-1] + 100u
delete all
stop when time > $&t_check
resume
if time[length(time)-1] <= $&t_check
  quit
end
if v(xdut.burst)[length(time)-1] > 0.5
  delete all
  stop when v(xdut.burst) < 0.5
  resume
  if v(xdut.burst)[length(time)-1] >= 0.5
    quit
  end
end
let t_check = time[length(time)-1] + 20u
delete all
stop when time > $&t_check
resume
if time[length(time)-1] <= $&t_check
  quit
end

write wake.raw
* CPU seconds of this ngspice process
echo cpu_s = `awk 'BEGIN{p="self"; while(n<6){n++; f="/proc/" p "/stat"; getline l < f; close(f); split(l,a," "); if(a[2]=="(ngspice)"){printf "%.2f",(a[14]+a[15]+a[16]+a[17])/100; exit}; p=a[4]}}'`
.endc
.end
