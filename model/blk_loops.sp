* blk_loops: reference, comparators and hold timers as slcr wires them through a load dump and a burst; prints bias_ok time, CP_LD's and CP_O's fast edges, CP_LD's burst edges, CP_MPP after a packet, hold and re-arm times
.include @HEADER@
.include @NETLIST@

* vO at VOUTC (the comparators' input and the controller's supply), vIN, the battery
* vO: 1.031 V until ta; fast fall to 0.94 V at rf and back (idle CP_LD and CP_O); burst from tbu: fast fall
* to 0.94 V and rise to 1.0 V, slow fall and rise at rb (CP_LD at burst bias); then held at 1.0 V
.param vmpp={0.59*vs} rf=9.1e3 rb=1.5e3
.param ta=300u tb={ta+0.091/rf} tj={tb+2u} tk={tj+0.091/rf}
.param te=475u tf={te+0.091/rf} tc=490u td={tc+0.06/rf} th=500u ti={th+0.06/rb} tg={ti+1u} tgg={tg+0.06/rb}
.param tend=1000u
Vvo vo_src 0 pwl(0 1.031 {ta} 1.031 {tb} 0.94 {tj} 0.94 {tk} 1.031 {te} 1.031 {tf} 0.94 {tc} 0.94 {td} 1.0
+ {th} 1.0 {ti} 0.94 {tg} 0.94 {tgg} 1.0)
Rvo vo_src VOUTC 10
* the bench's own cells (power-down, ctl's levels, next stages) on a rail of their own at vO, so
* that their leakage is not counted as the controller's
Rlog vo_src vlog 10
* vIN 6 mV over VMPP, then a packet's fall at tp, 0.3 VMPP in 2.2 us
.param tp=330u
Vvin vin_src 0 pwl(0 {vmpp+6m} {tp} {vmpp+6m} {tp+2.2u} {0.7*vmpp})
Rvin vin_src VIN 1k
Vbat bat 0 {vdd}
Rbat bat VBATC 1
Vrefo refo 0 1.005
Rrefo refo VREFO 10k
Vrefld refld 0 0.980
Rrefld refld VREFLD 10k
Vmpp mpp 0 {vmpp}
Rmpp mpp VMPP 10k
CVMPP VMPP 0 1p

* power-down released at 20 us, from an sg13g2 inverter as on the board
Vpdn pd_n 0 pwl(0 0 20u 0 20.005u 1)
Rpdn pd_n pd_in 1k
XPD PD pd_in vlog 0 sg13g2_inv_1

* logic levels that ctl would drive: burst (CP_LD's bias and the hold's current), the assist hold's run
* once vO stands still, the re-arm start; each timer runs while nothing else moves
.param tbu=470u thr=590u tra=660u
Vburst burst_src 0 pwl(0 0 {tbu} 0 {tbu+1n} 1)
Vhold hold_src 0 pwl(0 0 {thr} 0 {thr+1n} 1)
Vra ra_src 0 pwl(0 0 {tra} 0 {tra+1n} 1)
Rbu burst_src burst_in 1k
Rho hold_src hold_in 1k
Rra ra_src ra_in 1k
XBBU burst burst_in vlog 0 sg13g2_buf_1
XBHO hold_run hold_in vlog 0 sg13g2_buf_1
XBRA ra_start ra_in vlog 0 sg13g2_buf_1

* blocks as in slcr: supply and bias, comparators, hold and re-arm timers
XSEL VBATC VOUTC vmax 0 vmax_sel
XREF vmax VOUTC 0 PD burst ra_start bias_ok ib_co ib_ld ib_mpp ib_hold ib_ra ref_na
XCPO VOUTC VREFO co ib_co vmax VOUTC 0 PD hcmp_n
XCPLD VOUTC VREFLD cld ib_ld vmax VOUTC 0 PD hcmp_n
XCPMPP VIN VMPP cmpp ib_mpp VOUTC 0 PD hcmp_p
XRA ra_start ra_done ib_ra VOUTC 0 dly_hold side=53.3u
XHOLD hold_run hold_done ib_hold VOUTC 0 dly_hold

* next stage of each output, and the wire loads of slcr
XLCO nco co vlog 0 sg13g2_inv_1
XLLD ncld cld vlog 0 sg13g2_inv_1
XLMP ncmpp cmpp vlog 0 sg13g2_inv_1
XLOK nok bias_ok vlog 0 sg13g2_inv_1
XLRA nra ra_done vlog 0 sg13g2_inv_1
XLHO nho hold_done vlog 0 sg13g2_inv_1
XCw1 co 0 cparasitic c=5f
XCw2 cld 0 cparasitic c=5f
XCw3 cmpp 0 cparasitic c=5f
XCw5 bias_ok 0 cparasitic c=5f
XCw6 ib_co 0 cparasitic c=10f
XCw7 ib_ld 0 cparasitic c=10f
XCw8 ib_mpp 0 cparasitic c=10f
XCw9 ib_hold 0 cparasitic c=10f
XCw11 ib_ra 0 cparasitic c=10f
XCw10 burst 0 cparasitic c=5f

* steps of at most 0.1 us: CP_LD's latch at burst bias flips too slowly for longer ones
* 10 TOhm from every node to ground (rshunt) lets the power-down operating point converge at ss_cold
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 gmin=1e-15 rshunt=1e13
.tran 2n {tend} 0 0.1u
.save v(VOUTC) v(VIN) v(VMPP) v(co) v(cld) v(cmpp) v(bias_ok) v(PD) v(burst) v(hold_run) v(hold_done)
+ v(ra_start) v(ra_done) i(Vvo) i(Vbat)

* parameters that the measures below use
.csparam rf={rf}
.csparam rb={rb}
.csparam ta={ta}
.csparam tc={tc}
.csparam te={te}
.csparam tg={tg}
.csparam th={th}
.csparam tj={tj}
.csparam tp={tp}
.csparam mpp_level={vmpp}
.csparam t_idle_end={ta-5u}

.control
run
* the ramps' corners, for the delays
echo "ramp_fast_v_per_s = $&rf"
echo "ramp_burst_v_per_s = $&rb"
echo "t_fall_idle_s = $&ta"
echo "t_rise_idle_s = $&tj"
echo "t_packet_s = $&tp"
echo "vmpp_v = $&mpp_level"

* power-down release to bias_ok; the controller's own current, idle, before the ramps
meas tran t_pd_s when v(PD)=0.5 fall=1
meas tran t_ok_s when v(bias_ok)=0.5 rise=1
meas tran i_vo_a avg i(Vvo) from=250u to=$&t_idle_end
meas tran i_vb_a avg i(Vbat) from=250u to=$&t_idle_end

* CP_O and idle CP_LD: switching times on the fast fall and rise
meas tran cpo_fall_fast_s when v(co)=0.5 fall=1 from=$&ta
meas tran cpo_rise_fast_s when v(co)=0.5 rise=1 from=$&tj
meas tran cpld_fall_fast_s when v(cld)=0.5 fall=1 from=$&ta
meas tran cpld_rise_fast_s when v(cld)=0.5 rise=1 from=$&tj

* CP_LD at burst bias: vO where it switches on the fast and the slow ramps
meas tran cpldb_fall_fast_v find v(VOUTC) when v(cld)=0.5 fall=1 from=$&te
meas tran cpldb_rise_fast_v find v(VOUTC) when v(cld)=0.5 rise=1 from=$&tc
meas tran cpldb_fall_slow_v find v(VOUTC) when v(cld)=0.5 fall=1 from=$&th
meas tran cpldb_rise_slow_v find v(VOUTC) when v(cld)=0.5 rise=1 from=$&tg

* CP_MPP's fall after a packet's
meas tran cpmpp_fall_fast_s when v(cmpp)=0.5 fall=1 from=$&tp

* hold and re-arm timers
meas tran t_hold_s trig v(hold_run) val=0.5 rise=1 targ v(hold_done) val=0.5 rise=1
meas tran t_ra_s trig v(ra_start) val=0.5 rise=1 targ v(ra_done) val=0.5 rise=1
* CPU seconds of this ngspice process
echo cpu_s = `awk 'BEGIN{p="self"; while(n<6){n++; f="/proc/" p "/stat"; getline l < f; close(f); split(l,a," "); if(a[2]=="(ngspice)"){printf "%.2f",(a[14]+a[15]+a[16]+a[17])/100; exit}; p=a[4]}}'`
.endc
.end
