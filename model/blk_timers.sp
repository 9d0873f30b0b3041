* blk_timers: dly_es and dly_eb started from ctl's cells; prints tES, tEB at two vO and their idle currents
.include @HEADER@
.include @NETLIST@

* each cell on its own rail through an ammeter, its start from an sg13g2_buf_1, its done into an
* sg13g2_inv_1; the rails at 1.0 V (harvest) and at CP_LD's trip (assist), the battery at vdd; start
* stays high 8 us, three times the longest delay at any corner, so that a slow cell still ends its run
.param ts=2u tw=8u tend=18u
.subckt timer_rail vo=1.0 vb=1.8 eb=1 ts=2u tw=8u
Vout out 0 {vo}
Rout out vout_a 1
Vaout vout_a voutc 0
Vbat bat 0 {vb}
Rbat bat vbat_a 1
Vabat vbat_a vbatc 0
Rlog out vlog 1
Vst st_src 0 pwl(0 0 {ts} 0 {ts+1n} {vo} {ts+tw} {vo} {ts+tw+1n} 0)
Rst st_src st_a 100
Xdrv start st_a vlog 0 sg13g2_buf_1
Xes start es_done voutc 0 dly_es
Xeb start eb_done vbatc voutc 0 dly_eb
Xl1 n1 es_done vlog 0 sg13g2_inv_1
Xl2 n2 eb_done vlog 0 sg13g2_inv_1
.ends timer_rail

X100 timer_rail vo=1.0 vb={vdd} ts={ts} tw={tw}
X097 timer_rail vo=0.97 vb={vdd} ts={ts} tw={tw}

* 10 TOhm from every node to ground (rshunt) lets the operating point converge at ss_cold
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 gmin=1e-15 rshunt=1e13
.tran 1n {tend} 0 5n
.save v(x100.start) v(x100.es_done) v(x100.eb_done) v(x097.start) v(x097.es_done) v(x097.eb_done)
+ i(v.x100.vaout) i(v.x100.vabat) i(v.x097.vaout) i(v.x097.vabat)

* parameters that the measures below use
.csparam t_idle={ts+tw+2u}
.csparam t_end={tend}

.control
run
* start to done at half the rail
meas tran t_es_s trig v(x100.start) val=0.5 rise=1 targ v(x100.es_done) val=0.5 rise=1
meas tran t_eb_097_s trig v(x097.start) val=0.485 rise=1 targ v(x097.eb_done) val=0.485 rise=1
meas tran t_eb_100_s trig v(x100.start) val=0.5 rise=1 targ v(x100.eb_done) val=0.5 rise=1
* idle current of both cells from the rail and the battery, after the run
meas tran i_vo_a avg i(v.x100.vaout) from=$&t_idle to=$&t_end
meas tran i_vb_a avg i(v.x100.vabat) from=$&t_idle to=$&t_end
* CPU seconds of this ngspice process
echo cpu_s = `awk 'BEGIN{p="self"; while(n<6){n++; f="/proc/" p "/stat"; getline l < f; close(f); split(l,a," "); if(a[2]=="(ngspice)"){printf "%.2f",(a[14]+a[15]+a[16]+a[17])/100; exit}; p=a[4]}}'`
.endc
.end
