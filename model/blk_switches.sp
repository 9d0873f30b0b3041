* blk_switches: drv driving pwr through a harvest and a buck packet with a bench current in place of L, and zcd's two front ends on slow and fast ramps; prints on-resistances, driver and sense delays, zcd trips and delays
.include @HEADER@
.include @NETLIST@

.param vmpp={0.59*vs} vin_d={0.7*vmpp} vo=1.0 ic=3m

* power stage pins: battery behind 1 Ohm, vIN (mid-packet) and vO held behind 1 Ohm
Vbat bat 0 {vdd}
Rbat bat VBAT 1
Vvin vin_s 0 {vin_d}
Rvin vin_s VIN 1
Vvout vout_s 0 {vo}
Rvout vout_s VOUT 1
XSEL VBAT VOUT vmax 0 vmax_sel

* enables (ns): MD until 1000; MI 1000-5000; MGB 1500-3000 and 7500-9000; MOB 3000-4500;
* MOI 5500-9000; MB 6000-7500; from sg13g2 buffers on vO
.param e=1n
Vmi pmi 0 pwl(0 0 1000n 0 {1000n+e} {vo} 5000n {vo} {5000n+e} 0)
Vmgb pmgb 0 pwl(0 0 1500n 0 {1500n+e} {vo} 3000n {vo} {3000n+e} 0 7500n 0 {7500n+e} {vo} 9000n {vo} {9000n+e} 0)
Vmob pmob 0 pwl(0 0 3000n 0 {3000n+e} {vo} 4500n {vo} {4500n+e} 0)
Vmoi pmoi 0 pwl(0 0 5500n 0 {5500n+e} {vo} 9000n {vo} {9000n+e} 0)
Vmb pmb 0 pwl(0 0 6000n 0 {6000n+e} {vo} 7500n {vo} {7500n+e} 0)
Vmd pmd 0 pwl(0 {vo} 1000n {vo} {1000n+e} 0 9500n 0 {9500n+e} {vo})
R1 pmi pmi_r 100
R2 pmoi pmoi_r 100
R3 pmgb pmgb_r 100
R4 pmb pmb_r 100
R5 pmob pmob_r 100
R6 pmd pmd_r 100
XB1 en_mi pmi_r VOUT 0 sg13g2_buf_1
XB2 en_moi pmoi_r VOUT 0 sg13g2_buf_1
XB3 en_mgb pmgb_r VOUT 0 sg13g2_buf_1
XB4 en_mb pmb_r VOUT 0 sg13g2_buf_1
XB5 en_mob pmob_r VOUT 0 sg13g2_buf_1
XB6 en_md pmd_r VOUT 0 sg13g2_buf_1

* the inductor's current, from LXA to LXB in harvest and back in assist, only while a path is closed:
* harvest energize (MI, MGB) 2000-2800, harvest drain (MI, MOB) 3500-4300, buck energize (MB, MOI)
* 6500-7300, buck drain (MGB, MOI) 8000-8800
Il LXA LXB pwl(0 0 2000n 0 2050n {ic} 2750n {ic} 2800n 0 3500n 0 3550n {ic} 4250n {ic} 4300n 0
+ 6500n 0 6550n {-ic} 7250n {-ic} 7300n 0 8000n 0 8050n {-ic} 8750n {-ic} 8800n 0)

Xdrv en_mi en_moi en_mgb en_mb en_mob en_md g_mi g_moi g_mgb g_mb g_mob g_md mi_on moi_on mi_gate vmax VOUT 0 drv
Xpwr VIN LXA LXB VOUT VBAT g_mi g_moi g_mgb g_mb g_mob g_md vmax 0 pwr
XL1 mi_on_b mi_on VOUT 0 sg13g2_inv_1
XL2 moi_on_b moi_on VOUT 0 sg13g2_inv_1

* zcd: the harvest front end across a switch from its own vIN to lxa, the buck one from ground to lxb; the
* voltage across falls through the trip at 2 mV/us (slow) and 40 mV/us, a drain's slope across MI or MGB
Vzen zen_in 0 pwl(0 1 1u 1 1.005u 0)
XZEN zen zen_in VOUT 0 sg13g2_inv_1
XZS0 zsel0 VOUT VOUT 0 sg13g2_inv_1
XZS1 zsel1 0 VOUT 0 sg13g2_inv_1
Vzv zvin_s 0 {vin_d}
Rzv zvin_s zvin 1
Vzls zlxa_s_src 0 pwl(0 {vin_d-0.02} 2u {vin_d-0.02} 17u {vin_d+0.01})
Rzls zlxa_s_src zlxa_s 1
Vzlf zlxa_f_src 0 pwl(0 {vin_d-0.02} 2u {vin_d-0.02} 2.75u {vin_d+0.01})
Rzlf zlxa_f_src zlxa_f 1
XZHS zen zsel0 zvin zlxa_s 0 zc_hs VOUT 0 zcd
XZHF zen zsel0 zvin zlxa_f 0 zc_hf VOUT 0 zcd
Vzbs zlxb_s_src 0 pwl(0 -0.025 2u -0.025 17u 0.005)
Rzbs zlxb_s_src zlxb_s 1
Vzbf zlxb_f_src 0 pwl(0 -0.025 2u -0.025 2.75u 0.005)
Rzbf zlxb_f_src zlxb_f 1
XZBS zen zsel1 0 0 zlxb_s zc_bs VOUT 0 zcd
XZBF zen zsel1 0 0 zlxb_f zc_bf VOUT 0 zcd
XZL1 zn1 zc_hs VOUT 0 sg13g2_inv_1
XZL2 zn2 zc_hf VOUT 0 sg13g2_inv_1
XZL3 zn3 zc_bs VOUT 0 sg13g2_inv_1
XZL4 zn4 zc_bf VOUT 0 sg13g2_inv_1

* drops over each switch per ampere, and across the zcd front ends, for the measures only
Brmi r_mi 0 V={1/ic}*(v(VIN)-v(LXA))
Brmgb r_mgb 0 V={1/ic}*v(LXB)
Brmob r_mob 0 V={1/ic}*(v(LXB)-v(VOUT))
Brmb r_mb 0 V={1/ic}*(v(VBAT)-v(LXB))
Brmoi r_moi 0 V={1/ic}*(v(LXA)-v(VOUT))
Bzhs zh_s 0 V=v(zvin)-v(zlxa_s)
Bzhf zh_f 0 V=v(zvin)-v(zlxa_f)

* 10 TOhm from every node to ground (rshunt) lets the operating point converge at ss_cold
.options method=gear reltol=1e-4 gmin=1e-15 rshunt=1e13
.tran 1n 18u 0 10n
.save v(VIN) v(VOUT) v(VBAT) v(LXA) v(LXB) v(vmax) v(en_mi) v(en_moi) v(en_mgb) v(en_mb) v(en_mob)
+ v(g_mi) v(g_moi) v(g_mgb) v(g_mb) v(g_mob) v(mi_on) v(moi_on) v(zc_hs) v(zc_hf) v(zc_bs) v(zc_bf)
+ v(zlxa_s) v(zlxa_f) v(zlxb_s) v(zlxb_f) v(r_mi) v(r_mgb) v(r_mob) v(r_mb) v(r_moi) v(zh_s) v(zh_f)

* parameters that the measures below use
.csparam ic={ic}
.csparam vin_d={vin_d}
.csparam en_half={vo/2}
.csparam gate_half={vdd/2}

.control
run
* the bench's levels, for the figures
echo "ic_a = $&ic"
echo "vin_d_v = $&vin_d"

* on-resistance of each switch with the current flowing, 100 ns before the current ramps down
meas tran r_mi_ohm find v(r_mi) at=2650n
meas tran r_mgb_ohm find v(r_mgb) at=2650n
meas tran r_mob_ohm find v(r_mob) at=4150n
meas tran r_mb_ohm find v(r_mb) at=7150n
meas tran r_moi_ohm find v(r_moi) at=7150n
meas tran r_mgb_buck_ohm find v(r_mgb) at=8650n

* enable (half of vO) to gate (half of vmax), each switch on and off
meas tran vmax_v avg v(vmax) from=500n to=900n
meas tran tpd_mi_on_s trig v(en_mi) val=$&en_half rise=1 targ v(g_mi) val=$&gate_half rise=1
meas tran tpd_mi_off_s trig v(en_mi) val=$&en_half fall=1 targ v(g_mi) val=$&gate_half fall=1
meas tran tpd_mgb_on_s trig v(en_mgb) val=$&en_half rise=1 targ v(g_mgb) val=$&gate_half rise=1
meas tran tpd_mgb_off_s trig v(en_mgb) val=$&en_half fall=1 targ v(g_mgb) val=$&gate_half fall=1
meas tran tpd_mob_on_s trig v(en_mob) val=$&en_half rise=1 targ v(g_mob) val=$&gate_half fall=1
meas tran tpd_mob_off_s trig v(en_mob) val=$&en_half fall=1 targ v(g_mob) val=$&gate_half rise=1
meas tran tpd_moi_on_s trig v(en_moi) val=$&en_half rise=1 targ v(g_moi) val=$&gate_half fall=1
meas tran tpd_moi_off_s trig v(en_moi) val=$&en_half fall=1 targ v(g_moi) val=$&gate_half rise=1
meas tran tpd_mb_on_s trig v(en_mb) val=$&en_half rise=1 targ v(g_mb) val=$&gate_half fall=1
meas tran tpd_mb_off_s trig v(en_mb) val=$&en_half fall=1 targ v(g_mb) val=$&gate_half rise=1
* enable to the sensed state that the logic waits for: MI off, MOI on
meas tran tpd_mi_sense_s trig v(en_mi) val=$&en_half fall=1 targ v(mi_on) val=$&en_half fall=1
meas tran tpd_moi_sense_s trig v(en_moi) val=$&en_half rise=1 targ v(moi_on) val=$&en_half rise=1

* zcd: when each output rises, against the ramps' start at 2 us
meas tran t_zh_slow_s when v(zc_hs)=0.5 rise=1 from=1.5u
meas tran t_zh_fast_s when v(zc_hf)=0.5 rise=1 from=1.5u
meas tran t_zb_slow_s when v(zc_bs)=0.5 rise=1 from=1.5u
meas tran t_zb_fast_s when v(zc_bf)=0.5 rise=1 from=1.5u
meas tran zh_slow_v find v(zh_s) when v(zc_hs)=0.5 rise=1 from=1.5u
meas tran zh_fast_v find v(zh_f) when v(zc_hf)=0.5 rise=1 from=1.5u
meas tran zlxb_slow_v find v(zlxb_s) when v(zc_bs)=0.5 rise=1 from=1.5u
meas tran zlxb_fast_v find v(zlxb_f) when v(zc_bf)=0.5 rise=1 from=1.5u
* CPU seconds of this ngspice process
echo cpu_s = `awk 'BEGIN{p="self"; while(n<6){n++; f="/proc/" p "/stat"; getline l < f; close(f); split(l,a," "); if(a[2]=="(ngspice)"){printf "%.2f",(a[14]+a[15]+a[16]+a[17])/100; exit}; p=a[4]}}'`
.endc
.end
