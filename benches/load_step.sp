* load_step: 20 nA -> 1 mA -> 20 nA on the whole regulator; prints tR+, undershoot, overshoot
.include ../cells/slcr.spice
.include board.spice

.param t_step=600u t_fall=850u t_stop=1000u

* regulator and its board
XDUT VIN LXA LXB VOUT VBAT VOUTC VBATC 0 PD VREFO VREFLD VMPP slcr
XBRD VIN LXA LXB VOUT VBAT VOUTC VBATC PD VREFO VREFLD VMPP 0 board vdd={vdd} vs={vs} pd_until=20u

* radio load: 20 nA, 1 mA burst with 100 ns edges
Iload VOUT 0 pwl(0 20n {t_step} 20n {t_step+100n} 1m {t_fall} 1m {t_fall+100n} 20n)

* worst phase: vO at CP_O's rising trip plus one packet; vIN just under VMPP
.ic v(VOUT)=1.031 v(VIN)={0.59*vs-2m} v(VBAT)={vdd}
* an operating point with PD high, where every latch is reset, starts the run; nanoamp branches need
* abstol below 1 pA, and 1 pS of gmin on every node would add nA of supply current; 10 TOhm from
* every node to ground (rshunt) lets that operating point converge, for at most 0.1 pA a node;
* KLU solves the matrix in half the time of the default solver
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 gmin=1e-15 rshunt=1e13 klu
.tran 2n {t_stop} 0 200n
.save v(VOUT) v(VIN) v(LXA) v(LXB) i(v.xbrd.vl) v(XDUT.vmax) v(XDUT.cld) v(XDUT.co) v(XDUT.cmpp)
+ v(XDUT.burst) v(XDUT.zc) v(XDUT.bias_ok) v(XDUT.g_mgb) v(XDUT.g_mb)

.control
run
write load_step.raw
rusage time
.endc
.meas tran t_step_s param='t_step'
.meas tran t_fall_s param='t_fall'
.end
