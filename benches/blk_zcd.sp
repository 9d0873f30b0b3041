* blk_zcd: trips of both zcd front ends on slow and fast ramps; prints trip voltages, delays and currents,
* and i_vin_off_na, what a disabled zcd draws from VIN between packets (vIN = LXA = LXB = 0.25 V)
Vdd voutc_src 0 1.0
Rdd voutc_src voutc 10

* enables from kit inverters: en rises at 1 us; sel low (harvest) or high (buck)
Ven en_in 0 pwl(0 1 1u 1 1.005u 0)
XIEN en en_in voutc 0 sg13g2_inv_1
XSL0 sel0 voutc voutc 0 sg13g2_inv_1
XSL1 sel1 0 voutc 0 sg13g2_inv_1

* harvest: vIN 0.3 V, lxa climbs from vIN - 20 mV; slow 1 mV/us and fast 35 mV/us
Vin vin_src 0 0.3
Rin vin_src vin 1
Vls lxa_s_src 0 pwl(0 0.28 2u 0.28 32u 0.31)
Rls lxa_s_src lxa_s 1
Vlf lxa_f_src 0 pwl(0 0.28 2u 0.28 2.857u 0.31)
Rlf lxa_f_src lxa_f 1
XHS en sel0 vin lxa_s 0 zc_hs voutc 0 zcd
XHF en sel0 vin lxa_f 0 zc_hf voutc 0 zcd

* buck: lxb climbs from -25 mV; slow 1 mV/us and fast 40 mV/us
Vbs lxb_s_src 0 pwl(0 -0.025 2u -0.025 32u 0.005)
Rbs lxb_s_src lxb_s 1
Vbf lxb_f_src 0 pwl(0 -0.025 2u -0.025 2.75u 0.005)
Rbf lxb_f_src lxb_f 1
XBS en sel1 0 0 lxb_s zc_bs voutc 0 zcd
XBF en sel1 0 0 lxb_f zc_bf voutc 0 zcd

* disabled, between harvest packets: MI on, so LXA and LXB sit at vIN; VIN through an ammeter
Vino vino_src 0 0.25
Vainoff vino_src vino 0
XOFF 0 0 vino vino vino zc_off voutc 0 zcd

* next stage
XL1 n1 zc_hs voutc 0 sg13g2_inv_1
XL2 n2 zc_hf voutc 0 sg13g2_inv_1
XL3 n3 zc_bs voutc 0 sg13g2_inv_1
XL4 n4 zc_bf voutc 0 sg13g2_inv_1

.options method=gear reltol=1e-4 acct
.tran 1n 34u
.meas tran t_hs when v(zc_hs)=0.5 rise=1 from=1.5u
.meas tran t_hf when v(zc_hf)=0.5 rise=1 from=1.5u
.meas tran t_bs when v(zc_bs)=0.5 rise=1 from=1.5u
.meas tran t_bf when v(zc_bf)=0.5 rise=1 from=1.5u
.meas tran trip_h_slow_mv param='(0.3-(0.28+(t_hs-2u)*1e3))*1e3'
.meas tran trip_h_fast_mv param='(0.3-(0.28+(t_hf-2u)*35e3))*1e3'
.meas tran trip_b_slow_mv param='(-(-0.025+(t_bs-2u)*1e3))*1e3'
.meas tran trip_b_fast_mv param='(-(-0.025+(t_bf-2u)*40e3))*1e3'
.meas tran i_en_ua avg i(Vdd) from=1.5u to=1.9u
.meas tran i_off_na avg i(Vdd) from=0.5u to=0.9u
.meas tran i_vin_off_na avg par('i(Vainoff)*1e9') from=0.5u to=34u
.end
