* blk_hcmp_p: hcmp_p at vinn = 0.59 vs: slow-ramp trips, hysteresis, currents, packet and slow-rise delays, power-down, start-up; prints trip_rise_mv trip_fall_mv hys_mv i_tot_na tp_fall_us tp_rise_us i_pd_na cpu_s and more
* vinp is vIN behind 1 kOhm, vinn the VMPP divider output behind 10 kOhm, ib an ideal current
* sink standing in for the bias block; out drives one sg13g2_inv_1 on its own VOUTC source so
* that the load's leakage is not counted. i_* figures are the cell's whole current from VOUTC,
* the 1 nA through its bias diode included.
* The cell runs on VOUTC, not on the battery, so each corner maps its battery voltage onto
* VOUTC's own range: 0.8 V at ss_cold (the lowest, a wake from power-down), 0.975 V at tt and
* 1.15 V at ff_hot (the highest). pd swings to VOUTC.
* stimulus: vinp holds vn+da for th, ramps to vn+db in tr1, holds th, ramps to kc*vn+dc in tr2
.param vn={0.59*vs}
.param voutcv={0.8+(vdd-1.6)*0.875}
.param da=-0.025 db=0.015 kc=1 dc=-0.025 tr1=13.333m tr2=13.333m th=0.1m ibv=1n ib0=1n tib=1 tpd=1
Vc voutc 0 {voutcv}
Vcl vcl 0 {voutcv}
Vref vref 0 {vn}
Rref vref vinn 10k
Vin vsrc 0 pwl(0 {vn+da} {th} {vn+da} {th+tr1} {vn+db} {2*th+tr1} {vn+db} {2*th+tr1+tr2} {kc*vn+dc})
Rin vsrc vinp 1k
Iib ib 0 pwl(0 {ib0} {tib} {ib0} {tib+1u} {ibv})
Vpd pd 0 pwl(0 0 {tpd} 0 {tpd+10n} {voutcv})
XU vinp vinn out ib voutc 0 pd hcmp_p
XL y out vcl 0 sg13g2_inv_1
.save v(vinp) v(vinn) v(out) i(Vc)
.options method=gear reltol=1e-4
.control
* --- slow ramps at 3 mV/ms: up from vinn - 25 mV to vinn + 15 mV, back down (wide enough
* for mismatch samples)
tran 2u 26.9m
let vd=v(vinp)-v(vinn)
let itot=-i(Vc)
meas tran tcr when vd=0 rise=1
meas tran tor when v(out)=0.5 rise=1 td=0.5m
meas tran vr find vd when v(out)=0.5 rise=1 td=0.5m
meas tran vf find vd when v(out)=0.5 fall=1 td=13.6m
meas tran ilo avg itot from=50u to=100u
meas tran ihi avg itot from=13.45m to=13.5m
let trip_rise_mv=vr*1000
let trip_fall_mv=vf*1000
let hys_mv=trip_rise_mv-trip_fall_mv
let tp_rise_us=(tor-tcr)*1e6
let i_tot_na=ihi*1e9
let i_lo_na=ilo*1e9
echo "trip_rise_mv = $&trip_rise_mv"
echo "trip_fall_mv = $&trip_fall_mv"
echo "hys_mv = $&hys_mv"
echo "tp_rise_us = $&tp_rise_us"
echo "i_tot_na = $&i_tot_na"
echo "i_lo_na = $&i_lo_na"
* --- harvest packet: out set at vinn + 10 mV, vinp eased to vinn + 1 mV, then a fall
* to 0.7 vinn in 2.5 us
alterparam da=0.010
alterparam db=0.001
alterparam kc=0.7
alterparam dc=0
alterparam tr1=10u
alterparam tr2=2.5u
alterparam th=30u
reset
tran 5n 160u
let vd=v(vinp)-v(vinn)
meas tran tcf when vd=-0.005 fall=1
meas tran tof when v(out)=0.5 fall=1 td=40u
let tp_fall_us=(tof-tcf)*1e6
echo "tp_fall_us = $&tp_fall_us"
* --- power-down: pd to VOUTC at 20 us with the bias block off (ib to 0 with it)
alterparam kc=1
alterparam dc=0.010
alterparam db=0.010
alterparam ibv=0
alterparam tib=20u
alterparam tpd=20u
reset
tran 0.2u 300u
let itot=-i(Vc)
meas tran ipd avg itot from=250u to=300u
meas tran vopd max v(out) from=30u to=300u
let i_pd_na=ipd*1e9
echo "i_pd_na = $&i_pd_na"
echo "out_pd_v = $&vopd"
* --- start-up: ib steps from 0 to 1 nA at 10 us with vinp 10 mV above vinn
alterparam ib0=0
alterparam ibv=1n
alterparam tib=10u
alterparam tpd=1
reset
tran 0.2u 200u
let itot=-i(Vc)
meas tran tup when v(out)=0.5 rise=1
meas tran ist avg itot from=150u to=200u
let t_start_us=tup*1e6-10
let i_start_na=ist*1e9
echo "t_start_us = $&t_start_us"
echo "i_start_na = $&i_start_na"
* CPU seconds of this ngspice process (user + system, children included)
echo cpu_s = `awk 'BEGIN{p="self"; while(n<6){n++; f="/proc/" p "/stat"; getline l < f; close(f); split(l,a," "); if(a[2]=="(ngspice)"){printf "%.2f",(a[14]+a[15]+a[16]+a[17])/100; exit}; p=a[4]}}'`
.endc
.end
