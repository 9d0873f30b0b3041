* idle: 20 nA load harvesting at vS 0.5 V from a charged CIN, then power-down; prints controller currents and harvested power
.include ../cells/slcr.spice
.include board.spice

.param t_pd=76m t_stop=80m

XDUT VIN LXA LXB VOUT VBAT VOUTC VBATC 0 PD VREFO VREFLD VMPP slcr
XBRD VIN LXA LXB VOUT VBAT VOUTC VBATC PD VREFO VREFLD VMPP 0 board vdd={vdd} vs={vs} pd_until=20u pd_again={t_pd}
Iload VOUT 0 20n

* CIN charged to vS by an earlier power-down: harvesting must come back to VMPP
.ic v(VOUT)=1.0 v(VIN)={vs} v(VBAT)={vdd}
* an operating point with PD high, where every latch is reset, starts the run; nanoamp branches need
* abstol below 1 pA, and 1 pS of gmin on every node would add nA of supply current; 10 TOhm from
* every node to ground (rshunt) lets that operating point converge, for at most 0.1 pA a node;
* KLU solves the matrix in half the time of the default solver
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 gmin=1e-15 rshunt=1e13 klu
* steps of at most 1 us: with 5 us or 50 us steps the run stopped ('timestep too small') where a
* slow comparator edge (CP_MPP, the bias_ok detector) sets off the logic and the power switches
.tran 2n {t_stop} 0 1u
.save v(VOUT) v(VIN) v(XDUT.burst) v(XDUT.bias_ok) v(XDUT.g_mgb) v(XDUT.cmpp) i(v.xbrd.vaout) i(v.xbrd.vabat)

.control
run
write idle.raw
rusage time
.endc
.meas tran t_pd_s param='t_pd'
.meas tran vs_v param='vs'
.end
