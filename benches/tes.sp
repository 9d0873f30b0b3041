* tes: one harvest packet from vIN just above VMPP; prints tES (MGB gate width), LX ring after zcd, edges beyond the rails, points a packet, the lv boundary peak, cpu_s
.include ../cells/slcr.spice
.include board.spice

XDUT VIN LXA LXB VOUT VBAT VOUTC VBATC 0 PD VREFO VREFLD VMPP slcr
XBRD VIN LXA LXB VOUT VBAT VOUTC VBATC PD VREFO VREFLD VMPP 0 board vdd={vdd} vs={vs} pd_until=20u
Iload VOUT 0 20n

* CP_MPP high once the controller is up, so one packet fires
.ic v(VOUT)=1.0 v(VIN)={0.59*vs+2m} v(VBAT)={vdd}
* an operating point with PD high, where every latch is reset, starts the run; nanoamp branches need
* abstol below 1 pA; 10 TOhm from every node to ground (rshunt) lets that operating point converge,
* for at most 0.1 pA a node
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 gmin=1e-15 rshunt=1e13 klu
.tran 2n 900u 0 200n
.save v(VOUT) v(VIN) v(LXA) v(LXB) v(XDUT.vmax) v(XDUT.g_mgb) v(XDUT.g_mb) v(XDUT.g_mob)
+ v(XDUT.zc) v(XDUT.cmpp) v(XDUT.bias_ok) i(v.xbrd.vl) v(XDUT.ra_start)
* the lv boundary nodes and the lv rail, for their peak (measure.lv_peak)
.save v(VOUTC) v(XDUT.xeb.en) v(XDUT.xzcd.en_h) v(XDUT.xzcd.en_b) v(XDUT.xhold.vx) v(XDUT.xhold.u)
+ v(XDUT.xhold.pr) v(XDUT.xra.vx) v(XDUT.xra.u) v(XDUT.xra.pr) v(XDUT.xzcd.xfeh.s0)
+ v(XDUT.xzcd.xfeh.s1) v(XDUT.xzcd.xfeh.s2) v(XDUT.xzcd.xfeb.s0) v(XDUT.xzcd.xfeb.s1)
+ v(XDUT.xzcd.xfeb.s2) v(XDUT.en_mi) v(XDUT.xdrv.en_mi_n) v(XDUT.en_moi) v(XDUT.xdrv.en_moi_n)
+ v(XDUT.en_mgb) v(XDUT.xdrv.en_mgb_n) v(XDUT.en_mb) v(XDUT.xdrv.en_mb_n) v(XDUT.en_mob)
+ v(XDUT.xdrv.en_mob_n) v(XDUT.en_md) v(XDUT.xdrv.en_md_n)

.control
* a run that fails to converge ends here: each stop condition is checked after its resume
* the packet, until the re-arm wait starts after its drain, and 20 us of the ring after zcd
stop when v(xdut.ra_start) > 0.5
run
if v(xdut.ra_start)[length(time)-1] <= 0.5
  quit
end
let t_end = time[length(time)-1] + 20u
delete all
stop when time > $&t_end
resume
if time[length(time)-1] <= $&t_end
  quit
end

write tes.raw
* CPU seconds of this ngspice process
echo cpu_s = `awk 'BEGIN{p="self"; while(n<6){n++; f="/proc/" p "/stat"; getline l < f; close(f); split(l,a," "); if(a[2]=="(ngspice)"){printf "%.2f",(a[14]+a[15]+a[16]+a[17])/100; exit}; p=a[4]}}'`
.endc
.end
