* load_window: the load step of benches/load_step.sp on transistors, stopped once vO has turned round and is back in its band
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/slcr.spice
.include @ROOT@/benches/board.spice

* step after bias_ok at every corner; the run stops long before the load falls again
.param t_step=300u t_hold=35u t_limit=30u

XDUT VIN LXA LXB VOUT VBAT VOUTC VBATC 0 PD VREFO VREFLD VMPP slcr
XBRD VIN LXA LXB VOUT VBAT VOUTC VBATC PD VREFO VREFLD VMPP 0 board vdd={vdd} vs={vs} pd_until=20u

* radio load: 20 nA, 1 mA with 100 ns edges
Iload VOUT 0 pwl(0 20n {t_step} 20n {t_step+100n} 1m {t_step+t_hold} 1m {t_step+t_hold+100n} 20n)

* running minimum of vO and the rise above it, for the stop condition only; they load nothing.
* 10 pF keeps the 0.1 pA of rshunt to 0.01 mV/ms
Bmin 0 vo_min I = (v(VOUT) < v(vo_min)) ? 1e-2*(v(VOUT)-v(vo_min)) : 0
Cmin vo_min 0 10p
Brise vo_rise 0 V = v(VOUT) - v(vo_min)

* worst phase: vO at CP_O's rising trip plus one packet, vIN just under VMPP
.ic v(VOUT)=1.031 v(VIN)={0.59*vs-2m} v(VBAT)={vdd} v(vo_min)=1.031
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 gmin=1e-15 rshunt=1e13 klu
.tran 2n {t_step+t_limit} 0 100n
.save v(VOUT) v(VIN) i(v.xbrd.vl) v(XDUT.vmax) v(XDUT.cld) v(XDUT.co) v(XDUT.cmpp)
+ v(XDUT.burst) v(XDUT.zc) v(XDUT.bias_ok) v(XDUT.g_mgb) v(XDUT.g_mb) v(XDUT.g_moi) v(XDUT.g_mi) v(vo_rise)

.control
* stop 10 mV above vO's lowest, inside 0.95 to 1.05 V, after the step
stop when time > @T_STEP@ when v(vo_rise) > @RISE@ when v(vout) > 0.95 when v(vout) < 1.05
run
write load_window.raw
let t_end_s = time[length(time)-1]
echo t_end_s = $&t_end_s
* CPU seconds of this ngspice process
echo cpu_s = `awk 'BEGIN{p="self"; while(n<6){n++; f="/proc/" p "/stat"; getline l < f; close(f); split(l,a," "); if(a[2]=="(ngspice)"){printf "%.2f",(a[14]+a[15]+a[16]+a[17])/100; exit}; p=a[4]}}'`
.endc
.end
