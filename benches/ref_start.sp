* ref_start: ref_na alone behind vmax_sel, VBAT ramp of ramp_us, PD release 20 us after it, VOUTC at voutc_v; prints t_start_us, t_settle_us, bias_ok_us, ib_co_na, i_pd_na, cpu_s
.include ../cells/ref_na.spice
.include ../cells/vmax_sel.spice
.param ramp_us=1
.param voutc_v=1.0
.param t_rel={(ramp_us + 20) * 1u}
.param t_end={(ramp_us + 20) * 1u + 1.05m}

* battery: 0 to vdd in ramp_us, behind 1 Ohm
Vbat vbat_src 0 pwl(0 0 {ramp_us * 1u} {vdd})
Rbat vbat_src vbatc 1

* VOUTC behind 10 Ohm
Vout vout_src 0 {voutc_v}
Rout vout_src voutc 10

Xsel vbatc voutc vmax 0 vmax_sel

* the cell's supply pins through ammeters
Vmv vmax vmax_dut 0
Vmo voutc voutc_dut 0

* pd: VOUTC level through 1 kOhm, released with a 5 ns edge 20 us after the ramp
Vpd pd_src 0 pwl(0 {voutc_v} {t_rel} {voutc_v} {t_rel + 5n} 0)
Rpd pd_src pd 1k
Vbu burst 0 0
Vra rearm 0 0

Xdut vmax_dut voutc_dut 0 pd burst rearm bias_ok ib_co ib_ld ib_mpp ib_hold ib_ra ref_na

* next stages: comparator tail inputs (NMOS diodes) and PMOS diodes on VOUTC
Vmco co_a 0 0
XLco ib_co ib_co co_a 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLld ib_ld ib_ld 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLmp ib_mpp ib_mpp voutc voutc sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLho ib_hold ib_hold voutc voutc sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLra ib_ra ib_ra voutc voutc sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xok ok_n bias_ok voutc 0 sg13g2_inv_1

* start from the power-down state
* With VBAT at 0 most nodes are held by off devices at pA, and at ss 0 C Newton's method fell
* back to a transient start. The nodesets give it that state, and 100 TOhm from every node a
* path to it (a few pA in all, counted in i_pd_na).
.nodeset v(vmax)={voutc_v} v(xsel.gate)={voutc_v} v(vbatc)=0
.nodeset v(xdut.pbias)={voutc_v} v(xdut.x)={voutc_v} v(xdut.vgr)={voutc_v} v(xdut.pld)={voutc_v}
.nodeset v(xdut.sn)={voutc_v} v(xdut.cmp)={voutc_v} v(xdut.pdh)={voutc_v} v(xdut.pd_l)={voutc_v}
.nodeset v(xdut.burstb_l)={voutc_v} v(xdut.rearmb_l)={voutc_v} v(xdut.burstb_h)={voutc_v}
.nodeset v(xdut.rearmb_h)={voutc_v} v(xdut.okn)={voutc_v} v(ok_n)={voutc_v}
.nodeset v(xdut.nb)=0 v(xdut.enh)=0 v(xdut.ramp)=0 v(xdut.okb)=0 v(bias_ok)=0 v(xdut.pdb_l)=0
.nodeset v(xdut.burst_l)=0 v(xdut.rearm_l)=0 v(xdut.bursth)=0 v(xdut.rearmh)=0
.nodeset v(xdut.nhd)=0 v(xdut.nrd)=0 v(ib_co)=0 v(ib_ld)=0.4 v(ib_mpp)={voutc_v - 0.15}
.nodeset v(ib_hold)={voutc_v - 0.3} v(ib_ra)={voutc_v - 0.3}

.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 gmin=1e-15 rshunt=1e14 klu
.tran 0.1u {t_end} 0 0.5u
.save v(pd) v(bias_ok) v(voutc) v(vmax) i(vmv) i(vmo) i(vmco)

.control
run
let ico = i(vmco)
let iin = i(vmv) + i(vmo)
let pdhalf = v(pd)[0] / 2
meas tran trel when v(pd)=$&pdhalf fall=1
let tend = time[length(time) - 1]

let t_fin = tend - 20e-6
let t_pd0 = trel - 5e-6
let t_pd1 = trel - 1e-6

* final value: the last 20 us of the run, 1 ms after release
meas tran fin avg ico from=$&t_fin to=$&tend
let e90 = ico - 0.9 * fin
let e10 = abs(ico / fin - 1) - 0.1
meas tran t90 when e90=0 rise=last from=$&trel
meas tran t10 when e10=0 fall=last from=$&trel
let okhalf = v(voutc)[0] / 2
meas tran tok when v(bias_ok)=$&okhalf rise=1 from=$&trel
meas tran ipd avg iin from=$&t_pd0 to=$&t_pd1

let t_start_us = (t90 - trel) * 1e6
let t_settle_us = (t10 - trel) * 1e6
let bias_ok_us = (tok - trel) * 1e6
let ib_co_na = fin * 1e9
let i_pd_na = ipd * 1e9
print t_start_us t_settle_us bias_ok_us ib_co_na i_pd_na
rusage time
.endc
.end
