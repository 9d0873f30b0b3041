* load_step: 20 nA to 1 mA after bias_ok, held for five load-dump cycles, back to 20 nA; prints tR+, undershoot, overshoot, cycle minima, burst points a microsecond, the lv boundary peak, cpu_s
.include ../cells/slcr.spice
.include board.spice

* the step comes once bias_ok is up at every corner (at most 250 us after PD release); five load-dump
* cycles take 31 to 33 us at tt and ff_hot; the assist hold ends 35 to 65 us after the last of them
.param t_step=300u t_hold=35u t_after=110u

XDUT VIN LXA LXB VOUT VBAT VOUTC VBATC 0 PD VREFO VREFLD VMPP slcr
XBRD VIN LXA LXB VOUT VBAT VOUTC VBATC PD VREFO VREFLD VMPP 0 board vdd={vdd} vs={vs} pd_until=20u

* radio load: 20 nA, 1 mA with 100 ns edges
Iload VOUT 0 pwl(0 20n {t_step} 20n {t_step+100n} 1m {t_step+t_hold} 1m {t_step+t_hold+100n} 20n)

* worst phase: vO at CP_O's rising trip plus one packet, vIN just under VMPP
.ic v(VOUT)=1.031 v(VIN)={0.59*vs-2m} v(VBAT)={vdd}
* an operating point with PD high, where every latch is reset, starts the run; nanoamp branches need
* abstol below 1 pA, and 1 pS of gmin on every node would add nA of supply current; 10 TOhm from
* every node to ground (rshunt) lets that operating point converge, for at most 0.1 pA a node
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 gmin=1e-15 rshunt=1e13 klu
* steps of at most 100 ns; the run is not paused in the burst, where a run resumed there once
* failed to converge at ss_cold
.tran 2n {t_step+t_hold+t_after} 0 100n
.save v(VOUT) v(VIN) v(LXA) v(LXB) i(v.xbrd.vl) v(XDUT.vmax) v(XDUT.cld) v(XDUT.co) v(XDUT.cmpp)
+ v(XDUT.burst) v(XDUT.zc) v(XDUT.bias_ok) v(XDUT.g_mgb) v(XDUT.g_mb)
* the lv boundary nodes and the lv rail, for their peak (measure.lv_peak)
.save v(VOUTC) v(XDUT.xeb.en) v(XDUT.xzcd.en_h) v(XDUT.xzcd.en_b) v(XDUT.xhold.vx) v(XDUT.xhold.u)
+ v(XDUT.xhold.pr) v(XDUT.xra.vx) v(XDUT.xra.u) v(XDUT.xra.pr) v(XDUT.xzcd.xfeh.s0)
+ v(XDUT.xzcd.xfeh.s1) v(XDUT.xzcd.xfeh.s2) v(XDUT.xzcd.xfeb.s0) v(XDUT.xzcd.xfeb.s1)
+ v(XDUT.xzcd.xfeb.s2) v(XDUT.en_mi) v(XDUT.xdrv.en_mi_n) v(XDUT.en_moi) v(XDUT.xdrv.en_moi_n)
+ v(XDUT.en_mgb) v(XDUT.xdrv.en_mgb_n) v(XDUT.en_mb) v(XDUT.xdrv.en_mb_n) v(XDUT.en_mob)
+ v(XDUT.xdrv.en_mob_n) v(XDUT.en_md) v(XDUT.xdrv.en_md_n)

.control
run
write load_step.raw
* CPU seconds of this ngspice process
echo cpu_s = `awk 'BEGIN{p="self"; while(n<6){n++; f="/proc/" p "/stat"; getline l < f; close(f); split(l,a," "); if(a[2]=="(ngspice)"){printf "%.2f",(a[14]+a[15]+a[16]+a[17])/100; exit}; p=a[4]}}'`
.endc
.meas tran t_step_s param='t_step'
.meas tran t_fall_s param='t_step+t_hold'
.end
