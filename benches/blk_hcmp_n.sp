* blk_hcmp_n: hcmp_n trips, hysteresis, currents, CP_O lag, load-dump and burst delays, power-down, start-up; prints trip_rise_mv trip_fall_mv hys_mv i_tot_na cpo_lag_50_mv tp_ld_us tp_burst_ns i_pd_na cpu_s and more
* vinp is vO behind 100 Ohm, vinn the reference behind 10 kOhm, ib an ideal current source
* standing in for the bias block; out drives one sg13g2_inv_1 on its own VOUTC source so that
* the load's leakage is not counted. i_* figures are the cell's current from vmax and VOUTC.
* stimulus: vinp holds va for th, ramps to vb at r1, holds th, ramps to vc at r2
.param va=1.0 vb=0.96 vc=1.0 r1=1 r2=1 th=1m vrefv=0.98 ibv=5n ib0=5n tib=1 tpd=1
Vmax vmax 0 {vdd}
Vc voutc 0 1.0
Vcl vcl 0 1.0
Vref vref 0 {vrefv}
Rref vref vinn 10k
Vin vsrc 0 pwl(0 {va} {th} {va} {th+abs(va-vb)/r1+1n} {vb} {2*th+abs(va-vb)/r1+1n} {vb}
+ {2*th+abs(va-vb)/r1+abs(vc-vb)/r2+2n} {vc})
Rin vsrc vinp 100
Iib 0 ib pwl(0 {ib0} {tib} {ib0} {tib+1u} {ibv})
Vpd pd 0 pwl(0 0 {tpd} 0 {tpd+10n} 1.0)
XU vinp vinn out ib vmax voutc 0 pd hcmp_n
XL y out vcl 0 sg13g2_inv_1
.save v(vinp) v(vinn) v(out) i(Vmax) i(Vc)
.options method=gear reltol=1e-4
.control
* --- CP_LD at idle bias: slow ramps +-20 mV about vinn at 1 mV/ms; every measure waits
* out the first ms, where a transient from the operating point may still settle
alterparam va=1.0
alterparam vb=0.96
alterparam vc=1.0
reset
tran 2u 82m
let vd=v(vinp)-v(vinn)
let itot=-(i(Vmax)+i(Vc))
meas tran vf find vd when v(out)=0.5 fall=1 td=1m
meas tran vr find vd when v(out)=0.5 rise=1 td=42m
meas tran ihi avg itot from=0.5m to=1m
meas tran ilo avg itot from=41.5m to=42m
let trip_fall_mv=vf*1000
let trip_rise_mv=vr*1000
let hys_mv=trip_rise_mv-trip_fall_mv
let i_tot_na=ihi*1e9
let i_lo_na=ilo*1e9
echo "trip_fall_mv = $&trip_fall_mv"
echo "trip_rise_mv = $&trip_rise_mv"
echo "hys_mv = $&hys_mv"
echo "i_tot_na = $&i_tot_na"
echo "i_lo_na = $&i_lo_na"
* --- CP_O: vinn 1.005 V, ib 1 nA, same ramps
alterparam vrefv=1.005
alterparam va=1.025
alterparam vb=0.985
alterparam vc=1.025
alterparam ibv=1n
alterparam ib0=1n
reset
tran 2u 82m
let vd=v(vinp)-v(vinn)
let itot=-(i(Vmax)+i(Vc))
meas tran vf find vd when v(out)=0.5 fall=1 td=1m
meas tran vr find vd when v(out)=0.5 rise=1 td=42m
meas tran ihi avg itot from=0.5m to=1m
meas tran ilo avg itot from=41.5m to=42m
let hys_cpo_mv=(vr-vf)*1000
let ctr_cpo_mv=(vr+vf)*500
let i_cpo_na=((ihi gt ilo)*ihi+(ihi le ilo)*ilo)*1e9
echo "hys_cpo_mv = $&hys_cpo_mv"
echo "ctr_cpo_mv = $&ctr_cpo_mv"
echo "i_cpo_na = $&i_cpo_na"
set s_vr_cpo=$&vr
* --- CP_O rising trip on faster rises of vO (50 and 5 mV/ms from 20 mV below vinn); the lag
* is read against the rising trip of the 1 mV/ms ramp above
alterparam va=0.985
alterparam vb=1.025
alterparam r1=50
alterparam th=0.1m
reset
tran 1u 1.1m
let vd=v(vinp)-v(vinn)
meas tran vr50 find vd when v(out)=0.5 rise=1 td=0.1m
set s_vr50=$&vr50
alterparam r1=5
reset
tran 2u 8.2m
let vd=v(vinp)-v(vinn)
meas tran vr5 find vd when v(out)=0.5 rise=1 td=0.1m
let cpo_lag_50_mv=($s_vr50 - $s_vr_cpo)*1000
let cpo_lag_5_mv=(vr5 - $s_vr_cpo)*1000
echo "cpo_lag_50_mv = $&cpo_lag_50_mv"
echo "cpo_lag_5_mv = $&cpo_lag_5_mv"
* --- CP_LD in battery assist: ib 250 nA, ramps +-20 mV at 10 mV/ms
alterparam vrefv=0.98
alterparam va=1.0
alterparam vb=0.96
alterparam vc=1.0
alterparam r1=10
alterparam r2=10
alterparam th=0.2m
alterparam ibv=250n
alterparam ib0=250n
reset
* steps of at most 0.2 us: with 0.5 us the slow latch flip at this bias stopped the extracted
* netlist at tt with 'timestep too small'
tran 0.2u 8.4m
let vd=v(vinp)-v(vinn)
let itot=-(i(Vmax)+i(Vc))
meas tran vf find vd when v(out)=0.5 fall=1 td=0.2m
meas tran vr find vd when v(out)=0.5 rise=1 td=4.4m
meas tran ihi avg itot from=0.1m to=0.2m
meas tran ilo avg itot from=4.3m to=4.4m
let hys_burst_mv=(vr-vf)*1000
let i_burst_na=((ihi gt ilo)*ihi+(ihi le ilo)*ilo)*1e9
echo "hys_burst_mv = $&hys_burst_mv"
echo "i_burst_na = $&i_burst_na"
* --- burst delays, 9.1 mV/us ramps 1.031 -> 0.94 -> 1.031 V
alterparam va=1.031
alterparam vb=0.94
alterparam vc=1.031
alterparam r1=9.1e3
alterparam r2=9.1e3
alterparam th=5u
reset
tran 2n 40u
let vd=v(vinp)-v(vinn)
meas tran tcf when vd=-0.010 fall=1
meas tran tof when v(out)=0.5 fall=1 td=5u
meas tran tcr when vd=0.010 rise=1
meas tran tor when v(out)=0.5 rise=1 td=20u
let tpf_slow=(tof-tcf)*1e9
let tpr_slow=(tor-tcr)*1e9
set s_tpf=$&tpf_slow
set s_tpr=$&tpr_slow
* --- burst delays, 1 mV/ns ramps
alterparam r1=1e6
alterparam r2=1e6
reset
tran 0.5n 11u
let vd=v(vinp)-v(vinn)
meas tran tcf when vd=-0.010 fall=1
meas tran tof when v(out)=0.5 fall=1 td=5u
meas tran tcr when vd=0.010 rise=1
meas tran tor when v(out)=0.5 rise=1 td=10u
let tpf_fast=(tof-tcf)*1e9
let tpr_fast=(tor-tcr)*1e9
let tpf_slow=$s_tpf
let tpr_slow=$s_tpr
let m1=(tpf_slow gt tpr_slow)*tpf_slow+(tpf_slow le tpr_slow)*tpr_slow
let m2=(tpf_fast gt tpr_fast)*tpf_fast+(tpf_fast le tpr_fast)*tpr_fast
let tp_burst_ns=(m1 gt m2)*m1+(m1 le m2)*m2
echo "tp_burst_fall_slow_ns = $&tpf_slow"
echo "tp_burst_rise_slow_ns = $&tpr_slow"
echo "tp_burst_fall_fast_ns = $&tpf_fast"
echo "tp_burst_rise_fast_ns = $&tpr_fast"
echo "tp_burst_ns = $&tp_burst_ns"
* --- CP_LD first trip at idle bias: vO falls at 9.1 mV/us from 1.031 V
alterparam ibv=5n
alterparam ib0=5n
alterparam vb=0.93
alterparam r1=9.1e3
alterparam th=20u
reset
tran 5n 40u
meas tran tcf when v(vinp)=0.970 fall=1
meas tran tof when v(out)=0.5 fall=1 td=20u
let tp_ld_us=(tof-tcf)*1e6
echo "tp_ld_us = $&tp_ld_us"
* --- slow droop 10 mV/ms at idle: the boost must add nothing
alterparam va=1.0
alterparam vb=0.99
alterparam vc=0.99
alterparam r1=10
alterparam th=2m
reset
tran 2u 3.1m
let itot=-(i(Vmax)+i(Vc))
meas tran i0 avg itot from=1.8m to=2m
meas tran i1 avg itot from=2.8m to=3m
let i_droop_na=(i1-i0)*1e9
echo "i_droop_na = $&i_droop_na"
* --- power-down: pd to VOUTC at 20 us, ib left on (strictest for the cell); floating
* nodes settle on leakage, so the current is read 2.5 ms later
alterparam vb=1.0
alterparam vc=1.0
alterparam th=1m
alterparam tpd=20u
reset
tran 1u 3m
let itot=-(i(Vmax)+i(Vc))
meas tran ipd avg itot from=2.5m to=3m
meas tran vopd max v(out) from=30u to=3m
let i_pd_na=ipd*1e9
echo "i_pd_na = $&i_pd_na"
echo "out_pd_v = $&vopd"
* --- start-up: ib steps from 0 to 5 nA at 10 us with vinp 20 mV above vinn
alterparam tpd=1
alterparam ib0=0
alterparam tib=10u
reset
tran 0.1u 100u
let itot=-(i(Vmax)+i(Vc))
meas tran tup when v(out)=0.5 rise=1
meas tran ist avg itot from=40u to=50u
let t_start_us=tup*1e6-10
let i_start_na=ist*1e9
echo "t_start_us = $&t_start_us"
echo "i_start_na = $&i_start_na"
* CPU seconds of this ngspice process (user + system, children included)
echo cpu_s = `awk 'BEGIN{p="self"; while(n<6){n++; f="/proc/" p "/stat"; getline l < f; close(f); split(l,a," "); if(a[2]=="(ngspice)"){printf "%.2f",(a[14]+a[15]+a[16]+a[17])/100; exit}; p=a[4]}}'`
.endc
.end
