* tes: one harvest packet from vIN just above VMPP; prints tES (MGB gate width) and the LX ring after zcd
.include ../cells/slcr.spice
.include board.spice

.param t_stop=900u

XDUT VIN LXA LXB VOUT VBAT VOUTC VBATC 0 PD VREFO VREFLD VMPP slcr
XBRD VIN LXA LXB VOUT VBAT VOUTC VBATC PD VREFO VREFLD VMPP 0 board vdd={vdd} vs={vs} pd_until=20u
Iload VOUT 0 20n

* CP_MPP high once the controller is up, so one packet fires
.ic v(VOUT)=1.0 v(VIN)={0.59*vs+2m} v(VBAT)={vdd}
* an operating point with PD high, where every latch is reset, starts the run; nanoamp branches need
* abstol below 1 pA, and 1 pS of gmin on every node would add nA of supply current; 10 TOhm from
* every node to ground (rshunt) lets that operating point converge, for at most 0.1 pA a node;
* KLU solves the matrix in half the time of the default solver
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 gmin=1e-15 rshunt=1e13 klu
.tran 2n {t_stop} 0 200n
.save v(VOUT) v(VIN) v(LXA) v(LXB) v(XDUT.vmax) v(XDUT.g_mgb) v(XDUT.g_mb) v(XDUT.g_mob)
+ v(XDUT.zc) v(XDUT.cmpp) v(XDUT.bias_ok) i(v.xbrd.vl)

.control
run
write tes.raw
rusage time
.endc
.end
