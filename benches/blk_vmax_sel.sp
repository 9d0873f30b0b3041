* blk_vmax_sel: VBAT ramp with VOUTC at 1.0 V, quiescent current, 25 uA plus 8 pC pulses at 1.2 MHz, then VOUTC ramped above VBAT and back; prints t_flip_us, vbat_flip_mv, i_q_na, vmax_drop_mv, vout_flip_mv, vmax_follow_mv, vmax_return_mv, cpu_s
.include ../cells/vmax_sel.spice

* battery: 0 to vdd in 10 us, behind 1 Ohm and an ammeter
Vbat vbat_src 0 pwl(0 0 10u {vdd})
Rbat vbat_src vbat_a 1
Vmb vbat_a vbatc 0

* VOUTC: 1.0 V, up to vdd + 0.5 V from 100 to 120 us, back from 140 to 160 us
Vout vout_src 0 pwl(0 1.0 100u 1.0 120u {vdd+0.5} 140u {vdd+0.5} 160u 1.0)
Rout vout_src vout_a 10
Vmo vout_a voutc 0

Xdut vbatc voutc vmax 0 vmax_sel

* driver load from 62 to 90 us: 25 uA and 1 mA x 8 ns (8 pC) every 833 ns
Idc vmax 0 pwl(0 0 62u 0 62.1u 25u 90u 25u 90.1u 0)
Ipu1 vmax 0 pulse(0 1m 62u 2n 2n 6n 833.33n)
Ipu2 0 vmax pulse(0 1m 90.333u 2n 2n 6n 833.33n)

.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 gmin=1e-15 klu
.tran 2n 180u 0 100n
.save v(vbatc) v(voutc) v(vmax) v(xdut.gate) i(vmb) i(vmo)

.control
run
let drop = v(vbatc) - v(vmax)
let iin = i(vmb) + i(vmo)
meas tran tflip when v(xdut.gate)=0.5 fall=1
meas tran vbf find v(vbatc) at=tflip
meas tran iq avg iin from=45u to=60u
meas tran dmax max drop from=62u to=91u
meas tran tback when v(xdut.gate)=0.5 rise=1
meas tran vbb find v(vbatc) at=tback
meas tran vob find v(voutc) at=tback
meas tran vo_hi find v(voutc) at=139u
meas tran vm_hi find v(vmax) at=139u
meas tran vb_end find v(vbatc) at=179u
meas tran vm_end find v(vmax) at=179u
let t_flip_us = tflip * 1e6
let vbat_flip_mv = (vbf - 1.0) * 1e3
let i_q_na = iq * 1e9
let vmax_drop_mv = dmax * 1e3
let vout_flip_mv = (vob - vbb) * 1e3
let vmax_follow_mv = (vo_hi - vm_hi) * 1e3
let vmax_return_mv = (vb_end - vm_end) * 1e3
print t_flip_us vbat_flip_mv i_q_na vmax_drop_mv vout_flip_mv vmax_follow_mv vmax_return_mv
rusage time
.endc
.end
