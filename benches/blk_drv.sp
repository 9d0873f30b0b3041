* blk_drv: drv driving pwr through every enable state the logic uses; prints tpd_*_ns, dead_*_ns, turn_ns, lsu_delay_ns, i_static_na, e_cycle_pj, lv_peak_v, mi_on_ok, moi_on_ok, gate_mi_ns, cpu_s

.param voutc_v=1.0

* power stage pins: battery behind 1 Ohm, vin and vO held, LX loaded by 1 kOhm
Vbat bat 0 {vdd}
Rbat bat vbat 1
Vvin vin_s 0 0.3
Rvin vin_s vin 1
Vvout vout_s 0 1.0
Rvout vout_s vout 1
Rlxa lxa vin 1k
Rlxb lxb vout 1k

* vmax from the battery behind 10 Ohm with 20 pF, VOUTC behind 10 Ohm; ammeters on drv's pins
Rvmax bat vmax 10
Cvmax vmax 0 20p
Vam_vmax vmax vmax_d 0
Voc oc_s 0 {voutc_v}
Roc oc_s voutc 10
Vam_voutc voutc voutc_d 0

* enable sequence, timing part (ns): 400 MI; 800 MGB; 1200 MGB to MOB; 1600 MOB to MGB; 2000 MGB off;
* 2400 MB; 2800 MB off; 3200 MOB; 3600 MOB off; 4000 MI off; 4400 MOI; 4800 MB;
* 5200 MB to MGB; 5600 MGB to MB; 6000 MB off; 6400 MOI off; 6800 MD; 7200 MD off
* held states, 4 us each from 8 us: MI; MI+MGB; MI+MOB; MI+MB; MOI+MB; MOI; MOI+MGB; MD; all off
.param e=1n a={voutc_v}
Vmi pmi 0 pwl(0 0 400n 0 {400n+e} {a} 4000n {a} {4000n+e} 0 8000n 0 {8000n+e} {a} 24000n {a} {24000n+e} 0)
Vmoi pmoi 0 pwl(0 0 4400n 0 {4400n+e} {a} 6400n {a} {6400n+e} 0 24000n 0 {24000n+e} {a} 36000n {a} {36000n+e} 0)
Vmgb pmgb 0 pwl(0 0 800n 0 {800n+e} {a} 1200n {a} {1200n+e} 0 1600n 0 {1600n+e} {a} 2000n {a} {2000n+e} 0
+ 5200n 0 {5200n+e} {a} 5600n {a} {5600n+e} 0 12000n 0 {12000n+e} {a} 16000n {a} {16000n+e} 0
+ 32000n 0 {32000n+e} {a} 36000n {a} {36000n+e} 0)
Vmb pmb 0 pwl(0 0 2400n 0 {2400n+e} {a} 2800n {a} {2800n+e} 0 4800n 0 {4800n+e} {a} 5200n {a} {5200n+e} 0
+ 5600n 0 {5600n+e} {a} 6000n {a} {6000n+e} 0 20000n 0 {20000n+e} {a} 28000n {a} {28000n+e} 0)
Vmob pmob 0 pwl(0 0 1200n 0 {1200n+e} {a} 1600n {a} {1600n+e} 0 3200n 0 {3200n+e} {a} 3600n {a} {3600n+e} 0
+ 16000n 0 {16000n+e} {a} 20000n {a} {20000n+e} 0)
Vmd pmd 0 pwl(0 0 6800n 0 {6800n+e} {a} 7200n {a} {7200n+e} 0 36000n 0 {36000n+e} {a} 40000n {a} {40000n+e} 0)
R1 pmi pmi_r 100
R2 pmoi pmoi_r 100
R3 pmgb pmgb_r 100
R4 pmb pmb_r 100
R5 pmob pmob_r 100
R6 pmd pmd_r 100
XB1 en_mi pmi_r voutc 0 sg13g2_buf_1
XB2 en_moi pmoi_r voutc 0 sg13g2_buf_1
XB3 en_mgb pmgb_r voutc 0 sg13g2_buf_1
XB4 en_mb pmb_r voutc 0 sg13g2_buf_1
XB5 en_mob pmob_r voutc 0 sg13g2_buf_1
XB6 en_md pmd_r voutc 0 sg13g2_buf_1

* one up-shifter alone at vmax 2.0 V and VOUTC 0.8 V, its own supplies, input high for 1 us
Vvm2 vm2 0 2.0
Rvm2 vm2 vmax2 10
Cvm2 vmax2 0 1p
Voc2 oc2_s 0 0.8
Roc2 oc2_s voutc2 10
Vls pls 0 pwl(0 0 1000n 0 {1000n+e} 0.8 2000n 0.8 {2000n+e} 0)
Rls pls pls_r 100
XBL ls_in pls_r voutc2 0 sg13g2_buf_1
XLS ls_in ls_in_n ls_out ls_out_n vmax2 voutc2 0 drv_lsu
XLS1 ls_out ls_o1 vmax2 0 drv_inv wn=2u wp=4u
XLS2 ls_out_n ls_o2 vmax2 0 drv_inv wn=2u wp=4u

* block under test, its real load, and the logic reading the sense outputs
Xdut en_mi en_moi en_mgb en_mb en_mob en_md g_mi g_moi g_mgb g_mb g_mob g_md mi_on moi_on
+ mi_gate vmax_d voutc_d 0 drv
Xpwr vin lxa lxb vout vbat p_mi p_moi p_mgb p_mb p_mob p_md vmax 0 pwr
XL1 mi_on_b mi_on voutc 0 sg13g2_inv_1
XL2 moi_on_b moi_on voutc 0 sg13g2_inv_1
XL3 mi_gate_b mi_gate voutc 0 sg13g2_inv_1

* ammeters on the gate lines: the floating well of MOB relaxes for milliseconds after each
* LXB swing and moves MOB's gate charge; that load current is taken out of drv's own draw
Va_mi g_mi p_mi 0
Va_moi g_moi p_moi 0
Va_mgb g_mgb p_mgb 0
Va_mb g_mb p_mb 0
Va_mob g_mob p_mob 0
Va_md g_md p_md 0

* gmin 1e-15: the default 1e-12 S across every junction read 0.4 nA at ss 0 C, where drv leaks pA
.options method=gear reltol=1e-4 gmin=1e-15
.tran 1n 44000n 0 10n
.save v(en_mi) v(en_moi) v(en_mgb) v(en_mb) v(en_mob) v(en_md)
+ v(g_mi) v(g_moi) v(g_mgb) v(g_mb) v(g_mob) v(g_md) v(mi_on) v(moi_on) v(mi_gate)
+ v(oc_s) v(vmax) v(vmax_d) v(voutc) v(vbat) v(vout) i(vam_vmax) i(vam_voutc)
+ i(va_mi) i(va_moi) i(va_mgb) i(va_mb) i(va_mob) i(va_md)
+ v(ls_in) v(ls_out) v(ls_out_n) v(vmax2) v(voutc2) v(ls_in_n)
+ v(xdut.en_mi_n) v(xdut.en_moi_n) v(xdut.en_mgb_n) v(xdut.en_mb_n) v(xdut.en_mob_n) v(xdut.en_md_n)

.control
run
let vo_half = vecmax(v(voutc))/2
meas tran vm0 avg v(vmax) from=200n to=390n
let vm_half = vm0/2

* propagation, each switch and edge, away from any handover
meas tran t_mi_on trig v(en_mi) val=$&vo_half rise=1 targ v(g_mi) val=$&vm_half rise=1
meas tran t_mi_off trig v(en_mi) val=$&vo_half fall=1 targ v(g_mi) val=$&vm_half fall=1
meas tran t_moi_on trig v(en_moi) val=$&vo_half rise=1 targ v(g_moi) val=$&vm_half fall=1
meas tran t_moi_off trig v(en_moi) val=$&vo_half fall=1 targ v(g_moi) val=$&vm_half rise=1
meas tran t_mgb_on trig v(en_mgb) val=$&vo_half rise=1 targ v(g_mgb) val=$&vm_half rise=1
meas tran t_mgb_off trig v(en_mgb) val=$&vo_half fall=2 targ v(g_mgb) val=$&vm_half fall=2
meas tran t_mb_on trig v(en_mb) val=$&vo_half rise=1 targ v(g_mb) val=$&vm_half fall=1
meas tran t_mb_off trig v(en_mb) val=$&vo_half fall=1 targ v(g_mb) val=$&vm_half rise=1
meas tran t_mob_on trig v(en_mob) val=$&vo_half rise=2 targ v(g_mob) val=$&vm_half fall=2
meas tran t_mob_off trig v(en_mob) val=$&vo_half fall=2 targ v(g_mob) val=$&vm_half rise=2
meas tran t_md_on trig v(en_md) val=$&vo_half rise=1 targ v(g_md) val=$&vm_half rise=1
meas tran t_md_off trig v(en_md) val=$&vo_half fall=1 targ v(g_md) val=$&vm_half fall=1
let tpd_mi_on_ns = t_mi_on*1e9
let tpd_mi_off_ns = t_mi_off*1e9
let tpd_moi_on_ns = t_moi_on*1e9
let tpd_moi_off_ns = t_moi_off*1e9
let tpd_mgb_on_ns = t_mgb_on*1e9
let tpd_mgb_off_ns = t_mgb_off*1e9
let tpd_mb_on_ns = t_mb_on*1e9
let tpd_mb_off_ns = t_mb_off*1e9
let tpd_mob_on_ns = t_mob_on*1e9
let tpd_mob_off_ns = t_mob_off*1e9
let tpd_md_on_ns = t_md_on*1e9
let tpd_md_off_ns = t_md_off*1e9

* the lone shifter at vmax 2.0 V, VOUTC 0.8 V: input at half of 0.8 V to output at half of vmax2
meas tran t_ls_rise trig v(ls_in) val=0.4 rise=1 targ v(ls_out) val=1.0 rise=1
meas tran t_ls_fall trig v(ls_in) val=0.4 fall=1 targ v(ls_out) val=1.0 fall=1
let lsu_rise_ns = t_ls_rise*1e9
let lsu_fall_ns = t_ls_fall*1e9
let lsu_delay_ns = (lsu_rise_ns+lsu_fall_ns+abs(lsu_rise_ns-lsu_fall_ns))/2

* handovers on LXB: conduction is VGS above 0.4 V for MGB, VSG above 0.4 V for MB (source VBAT) and MOB (source vO)
let vsg_mb = v(vbat)-v(g_mb)
let vsg_mob = v(vout)-v(g_mob)
meas tran a1 when v(g_mgb)=0.4 fall=1 td=1200n
meas tran b1 when vsg_mob=0.4 rise=1 td=1200n
meas tran a2 when vsg_mob=0.4 fall=1 td=1600n
meas tran b2 when v(g_mgb)=0.4 rise=1 td=1600n
meas tran a3 when vsg_mb=0.4 fall=1 td=5200n
meas tran b3 when v(g_mgb)=0.4 rise=1 td=5200n
meas tran a4 when v(g_mgb)=0.4 fall=1 td=5600n
meas tran b4 when vsg_mb=0.4 rise=1 td=5600n
meas tran t_turn trig v(en_mgb) val=$&vo_half fall=3 targ v(g_mb) val=$&vm_half fall=3
meas tran t_mgb_ho trig v(en_mgb) val=$&vo_half rise=3 targ v(g_mgb) val=$&vm_half rise=3
meas tran t_mob_ho trig v(en_mob) val=$&vo_half rise=1 targ v(g_mob) val=$&vm_half fall=1
let dead_mgb_mob_ns = (b1-a1)*1e9
let dead_mob_mgb_ns = (b2-a2)*1e9
let dead_mb_mgb_ns = (b3-a3)*1e9
let dead_mgb_mb_ns = (b4-a4)*1e9
let turn_ns = t_turn*1e9
let tpd_mgb_ho_ns = t_mgb_ho*1e9
let tpd_mob_ho_ns = t_mob_ho*1e9

* sense outputs: 1 whenever the switch could conduct; release after the gate is safe
let vsg_moi = v(vout)-v(g_moi)
let bad_mi = (v(g_mi) gt 0.4)*(v(mi_on) lt vo_half)
let bad_moi = (vsg_moi gt 0.4)*(v(moi_on) lt vo_half)
let mi_on_ok = 1-vecmax(bad_mi)
let moi_on_ok = 1-vecmax(bad_moi)
meas tran c1 when v(g_mi)=0.4 fall=1
meas tran d1 when v(mi_on)=$&vo_half fall=1
meas tran c2 when vsg_moi=0.4 fall=1
meas tran d2 when v(moi_on)=$&vo_half fall=1
let sense_mi_ns = (d1-c1)*1e9
let sense_moi_ns = (d2-c2)*1e9
* gate-only sense of MI: from the gate's half swing at turn-on to the sense output's
meas tran e1 when v(g_mi)=$&vm_half rise=1
meas tran f1 when v(mi_gate)=$&vo_half rise=1
let gate_mi_ns = (f1-e1)*1e9

* static current from vmax and VOUTC over the fourth microsecond of each held state (the lv drains
* under the cascodes creep up for microseconds), less what a high gate line passes on to pwr
let isup = i(vam_vmax)+i(vam_voutc)
let ist = isup-i(va_mi)*(v(g_mi) gt vm_half)-i(va_moi)*(v(g_moi) gt vm_half)-i(va_mgb)*(v(g_mgb) gt vm_half)
let ist = ist-i(va_mb)*(v(g_mb) gt vm_half)-i(va_mob)*(v(g_mob) gt vm_half)-i(va_md)*(v(g_md) gt vm_half)
let i_static_na = 0
meas tran sx avg ist from=43000n to=44000n
let i_off_na = sx*1e9
let x = abs(i_off_na)
let i_static_na = (i_static_na+x+abs(i_static_na-x))/2
meas tran sx avg ist from=11000n to=12000n
let i_mi_na = sx*1e9
let x = abs(i_mi_na)
let i_static_na = (i_static_na+x+abs(i_static_na-x))/2
meas tran sx avg ist from=15000n to=16000n
let i_mi_mgb_na = sx*1e9
let x = abs(i_mi_mgb_na)
let i_static_na = (i_static_na+x+abs(i_static_na-x))/2
meas tran sx avg ist from=19000n to=20000n
let i_mi_mob_na = sx*1e9
let x = abs(i_mi_mob_na)
let i_static_na = (i_static_na+x+abs(i_static_na-x))/2
meas tran sx avg ist from=23000n to=24000n
let i_mi_mb_na = sx*1e9
let x = abs(i_mi_mb_na)
let i_static_na = (i_static_na+x+abs(i_static_na-x))/2
meas tran sx avg ist from=27000n to=28000n
let i_moi_mb_na = sx*1e9
let x = abs(i_moi_mb_na)
let i_static_na = (i_static_na+x+abs(i_static_na-x))/2
meas tran sx avg ist from=31000n to=32000n
let i_moi_na = sx*1e9
let x = abs(i_moi_na)
let i_static_na = (i_static_na+x+abs(i_static_na-x))/2
meas tran sx avg ist from=35000n to=36000n
let i_moi_mgb_na = sx*1e9
let x = abs(i_moi_mgb_na)
let i_static_na = (i_static_na+x+abs(i_static_na-x))/2
meas tran sx avg ist from=39000n to=40000n
let i_md_na = sx*1e9
let x = abs(i_md_na)
let i_static_na = (i_static_na+x+abs(i_static_na-x))/2

* energy of one MB to MGB to MB cycle from both supplies
let psup = v(vmax_d)*i(vam_vmax)+v(voutc)*i(vam_voutc)
meas tran e_cyc integ psup from=5195n to=5995n
let e_cycle_pj = e_cyc*1e12

* lv devices of the up-shifters: the local inverter, its output against its input and both rails
let pk = 0
let x = vecmax(abs(v(xdut.en_mi_n)-v(en_mi)))
let pk = (pk+x+abs(pk-x))/2
let x = vecmax(v(xdut.en_mi_n))
let pk = (pk+x+abs(pk-x))/2
let x = vecmax(v(voutc)-v(xdut.en_mi_n))
let pk = (pk+x+abs(pk-x))/2
let x = vecmax(abs(v(xdut.en_moi_n)-v(en_moi)))
let pk = (pk+x+abs(pk-x))/2
let x = vecmax(v(xdut.en_moi_n))
let pk = (pk+x+abs(pk-x))/2
let x = vecmax(v(voutc)-v(xdut.en_moi_n))
let pk = (pk+x+abs(pk-x))/2
let x = vecmax(abs(v(xdut.en_mgb_n)-v(en_mgb)))
let pk = (pk+x+abs(pk-x))/2
let x = vecmax(v(xdut.en_mgb_n))
let pk = (pk+x+abs(pk-x))/2
let x = vecmax(v(voutc)-v(xdut.en_mgb_n))
let pk = (pk+x+abs(pk-x))/2
let x = vecmax(abs(v(xdut.en_mb_n)-v(en_mb)))
let pk = (pk+x+abs(pk-x))/2
let x = vecmax(v(xdut.en_mb_n))
let pk = (pk+x+abs(pk-x))/2
let x = vecmax(v(voutc)-v(xdut.en_mb_n))
let pk = (pk+x+abs(pk-x))/2
let x = vecmax(abs(v(xdut.en_mob_n)-v(en_mob)))
let pk = (pk+x+abs(pk-x))/2
let x = vecmax(v(xdut.en_mob_n))
let pk = (pk+x+abs(pk-x))/2
let x = vecmax(v(voutc)-v(xdut.en_mob_n))
let pk = (pk+x+abs(pk-x))/2
let x = vecmax(abs(v(xdut.en_md_n)-v(en_md)))
let pk = (pk+x+abs(pk-x))/2
let x = vecmax(v(xdut.en_md_n))
let pk = (pk+x+abs(pk-x))/2
let x = vecmax(v(voutc)-v(xdut.en_md_n))
let pk = (pk+x+abs(pk-x))/2
let x = vecmax(abs(v(ls_in_n)-v(ls_in)))
let pk = (pk+x+abs(pk-x))/2
let x = vecmax(v(ls_in_n))
let pk = (pk+x+abs(pk-x))/2
let x = vecmax(v(voutc2)-v(ls_in_n))
let pk = (pk+x+abs(pk-x))/2
let lv_peak_v = pk

print tpd_mi_on_ns tpd_mi_off_ns tpd_moi_on_ns tpd_moi_off_ns tpd_mgb_on_ns tpd_mgb_off_ns
print tpd_mb_on_ns tpd_mb_off_ns tpd_mob_on_ns tpd_mob_off_ns tpd_md_on_ns tpd_md_off_ns
print dead_mgb_mb_ns dead_mb_mgb_ns dead_mgb_mob_ns dead_mob_mgb_ns turn_ns tpd_mgb_ho_ns tpd_mob_ho_ns
print lsu_rise_ns lsu_fall_ns lsu_delay_ns
print e_cycle_pj lv_peak_v mi_on_ok moi_on_ok sense_mi_ns sense_moi_ns gate_mi_ns

print i_off_na i_mi_na i_mi_mgb_na i_mi_mob_na i_mi_mb_na i_moi_mb_na i_moi_na i_moi_mgb_na i_md_na
print i_static_na
rusage time
.endc
.end
