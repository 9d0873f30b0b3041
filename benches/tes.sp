* tes: one harvest packet from vIN just above VMPP; prints tES (MGB gate width), LX ring after zcd, edges beyond the rails, points a packet, cpu_s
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
