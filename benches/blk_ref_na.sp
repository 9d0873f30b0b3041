* blk_ref_na: ref_na from vdd with its real loads, VOUTC at voutc_v: PD release, idle, a burst, 100 mV vmax dips at 1 MHz, one 150 mV dip, power-down; prints output currents, own and PD current, start-up, bias_ok and burst-step times, dip deviation, cpu_s
.include ../cells/ref_na.spice
.param voutc_v=1.0

* vmax: vdd behind 1 Ohm, less the dips (100 mV at 1 MHz from 1170 to 1220 us, 150 mV for 1 us at 1260 us)
Vbat vbat_src 0 {vdd}
Vdip1 vbat_src d1 pulse(0 0.1 1170u 100n 100n 300n 1u)
Vdip2 d2 d1 pulse(0 0.1 1220u 100n 100n 300n 1u)
Vdip3 d2 d3 pwl(0 0 1260u 0 1260.1u 0.15 1261u 0.15 1261.1u 0)
Rbat d3 vmax_a 1
Vmv vmax_a vmax 0

* VOUTC behind 10 Ohm; the cell's pin through its own ammeter
Vout vout_src 0 {voutc_v}
Rout vout_src voutc 10
Vmo voutc voutc_dut 0

* pd high until 20 us and again from 1300 us; burst from 1020 to 1120 us; VOUTC levels through 1 kOhm, 5 ns edges
Vpd pd_src 0 pwl(0 {voutc_v} 20u {voutc_v} 20.005u 0 1300u 0 1300.005u {voutc_v})
Rpd pd_src pd 1k
Vbu bu_src 0 pwl(0 0 1020u 0 1020.005u {voutc_v} 1120u {voutc_v} 1120.005u 0)
Rbu bu_src burst 1k
Vra rearm 0 0

Xdut vmax voutc_dut 0 pd burst rearm bias_ok ib_co ib_ld ib_mpp ib_hold ib_ra ref_na

* next stages: comparator tail inputs (NMOS diodes) and PMOS diodes on VOUTC, each through an ammeter
Vmco co_a 0 0
XLco ib_co ib_co co_a 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vmld ld_a 0 0
XLld ib_ld ib_ld ld_a 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vmmp voutc mp_a 0
XLmp ib_mpp ib_mpp mp_a mp_a sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vmho voutc ho_a 0
XLho ib_hold ib_hold ho_a ho_a sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLra ib_ra ib_ra voutc voutc sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xok ok_n bias_ok voutc 0 sg13g2_inv_1

.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 gmin=1e-15
.tran 0.1u 1400u 0 0.5u
.save v(bias_ok) v(voutc) v(vmax) i(vmv) i(vmo) i(vmco) i(vmld) i(vmmp) i(vmho)

.control
run
let ico = i(vmco)
let ild = i(vmld)
let imp = i(vmmp)
let iho = i(vmho)
let iin = i(vmv) + i(vmo)

* idle, 1 ms after release
meas tran co avg ico from=1000u to=1020u
meas tran ld avg ild from=1000u to=1020u
meas tran mp avg imp from=1000u to=1020u
meas tran ho avg iho from=1000u to=1020u
meas tran tot avg iin from=1000u to=1020u

* start-up: ib_co above 90 % of its idle value for good, and inside +-10 % for good
let e90 = ico - 0.9 * co
let e10 = abs(ico / co - 1) - 0.1
meas tran t90 when e90=0 rise=last from=20u to=1000u
meas tran t10 when e10=0 fall=last from=20u to=1000u
let okhalf = v(voutc)[0] / 2
meas tran tok when v(bias_ok)=$&okhalf rise=1 from=20u

* burst
meas tran ldb avg ild from=1100u to=1120u
meas tran hob avg iho from=1100u to=1120u
let eld = abs(ild / ldb - 1) - 0.1
meas tran tld when eld=0 fall=last from=1020u to=1100u

* dips: every output against its value just before
meas tran co0 avg ico from=1150u to=1170u
meas tran ld0 avg ild from=1150u to=1170u
meas tran mp0 avg imp from=1150u to=1170u
meas tran co1 avg ico from=1171u to=1220u
meas tran ld1 avg ild from=1171u to=1220u
meas tran mp1 avg imp from=1171u to=1220u
meas tran okmin min v(bias_ok) from=1000u to=1299u

* power-down
meas tran ipd avg iin from=1380u to=1400u
meas tran opd avg ico from=1380u to=1400u
meas tran lpd avg ild from=1380u to=1400u
meas tran mpd avg imp from=1380u to=1400u
meas tran okpd max v(bias_ok) from=1350u to=1400u

let ib_co_na = co * 1e9
let ib_ld_na = ld * 1e9
let ib_mpp_na = mp * 1e9
let ib_hold_idle_na = ho * 1e9
let i_own_na = (tot - co - ld) * 1e9
let t_start_us = (t90 - 20u) * 1e6
let t_settle_us = (t10 - 20u) * 1e6
let bias_ok_us = (tok - 20u) * 1e6
let ib_ld_burst_na = ldb * 1e9
let ib_hold_burst_na = hob * 1e9
let t_ld_step_us = (tld - 1020u) * 1e6
let dip_co_pct = (co1 / co0 - 1) * 100
let dip_ld_pct = (ld1 / ld0 - 1) * 100
let dip_mpp_pct = (mp1 / mp0 - 1) * 100
let bias_ok_min_v = okmin
let i_pd_na = ipd * 1e9
let i_out_pd_na = (opd + lpd + mpd) * 1e9
let bias_ok_pd_v = okpd
print ib_co_na ib_ld_na ib_mpp_na ib_hold_idle_na i_own_na t_start_us t_settle_us bias_ok_us
print ib_ld_burst_na ib_hold_burst_na t_ld_step_us dip_co_pct dip_ld_pct dip_mpp_pct bias_ok_min_v
print i_pd_na i_out_pd_na bias_ok_pd_v
rusage time
.endc
.end
