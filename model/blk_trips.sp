* blk_trips: reference and comparators as slcr wires them, vO and vIN ramped slowly; prints the levels at which CP_O, CP_LD and CP_MPP switch
.include @HEADER@
.include @NETLIST@

* vO at VOUTC (the comparators' input and the controller's supply), vIN, the battery
* vO: 1.031 V until tl, slow fall to 0.962 V and rise to 1.022 V at rs, through CP_O's and CP_LD's trips
.param vmpp={0.59*vs} rs=8
.param tl=300u tm={tl+0.069/rs} tn={tm+0.06/rs}
Vvo vo_src 0 pwl(0 1.031 {tl} 1.031 {tm} 0.962 {tn} 1.022)
Rvo vo_src VOUTC 10
* the bench's own cells (power-down, ctl's levels, next stages) on a rail of their own at vO, so
* that their leakage is not counted as the controller's
Rlog vo_src vlog 10
* vIN about VMPP at rm: slow rise through the rising trip, slow fall through the falling one
.param rm=5 u1=300u u2={u1+0.012/rm} u3={u2+0.018/rm}
Vvin vin_src 0 pwl(0 {vmpp-6m} {u1} {vmpp-6m} {u2} {vmpp+6m} {u3} {vmpp-12m})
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
* vIN less VMPP, for the measures only
Bvd vin_over_mpp 0 V=v(VIN)-v(VMPP)

* power-down released at 20 us, from an sg13g2 inverter as on the board
Vpdn pd_n 0 pwl(0 0 20u 0 20.005u 1)
Rpdn pd_n pd_in 1k
XPD PD pd_in vlog 0 sg13g2_inv_1

* burst, hold and re-arm held low as ctl keeps them at light load
Vburst burst 0 0
Vra ra_start 0 0

* blocks as in slcr: supply and bias, comparators
XSEL VBATC VOUTC vmax 0 vmax_sel
XREF vmax VOUTC 0 PD burst ra_start bias_ok ib_co ib_ld ib_mpp ib_hold ib_ra ref_na
XCPO VOUTC VREFO co ib_co vmax VOUTC 0 PD hcmp_n
XCPLD VOUTC VREFLD cld ib_ld vmax VOUTC 0 PD hcmp_n
XCPMPP VIN VMPP cmpp ib_mpp VOUTC 0 PD hcmp_p

* next stage of each output, and the wire loads of slcr
XLCO nco co vlog 0 sg13g2_inv_1
XLLD ncld cld vlog 0 sg13g2_inv_1
XLMP ncmpp cmpp vlog 0 sg13g2_inv_1
XLOK nok bias_ok vlog 0 sg13g2_inv_1
XCw1 co 0 cparasitic c=5f
XCw2 cld 0 cparasitic c=5f
XCw3 cmpp 0 cparasitic c=5f
XCw5 bias_ok 0 cparasitic c=5f
XCw6 ib_co 0 cparasitic c=10f
XCw7 ib_ld 0 cparasitic c=10f
XCw8 ib_mpp 0 cparasitic c=10f
XCw9 ib_hold 0 cparasitic c=10f
XCw11 ib_ra 0 cparasitic c=10f

* 10 TOhm from every node to ground (rshunt) lets the power-down operating point converge at ss_cold
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 gmin=1e-15 rshunt=1e13
.tran 2n {tn} 0 2u
.save v(VOUTC) v(VIN) v(VMPP) v(co) v(cld) v(cmpp) v(vin_over_mpp)

* parameters that the measures below use
.csparam rs={rs}
.csparam tl={tl}
.csparam tm={tm}
.csparam u1={u1}
.csparam u2={u2}

.control
run
echo "ramp_slow_v_per_s = $&rs"
* vO where CP_O and CP_LD switch, vIN less VMPP where CP_MPP does
meas tran cpo_fall_slow_v find v(VOUTC) when v(co)=0.5 fall=1 from=$&tl
meas tran cpo_rise_slow_v find v(VOUTC) when v(co)=0.5 rise=1 from=$&tm
meas tran cpld_fall_slow_v find v(VOUTC) when v(cld)=0.5 fall=1 from=$&tl
meas tran cpld_rise_slow_v find v(VOUTC) when v(cld)=0.5 rise=1 from=$&tm
meas tran cpmpp_rise_slow_v find v(vin_over_mpp) when v(cmpp)=0.5 rise=1 from=$&u1
meas tran cpmpp_fall_slow_v find v(vin_over_mpp) when v(cmpp)=0.5 fall=1 from=$&u2
* CPU seconds of this ngspice process
echo cpu_s = `awk 'BEGIN{p="self"; while(n<6){n++; f="/proc/" p "/stat"; getline l < f; close(f); split(l,a," "); if(a[2]=="(ngspice)"){printf "%.2f",(a[14]+a[15]+a[16]+a[17])/100; exit}; p=a[4]}}'`
.endc
.end
