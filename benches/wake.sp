* wake: power-down released with vO at vo0 and CIN charged to vS; prints the time until vO settles in its window
.include ../cells/slcr.spice
.include board.spice

.param vo0=0.8 t_release=20u t_stop=1500u

XDUT VIN LXA LXB VOUT VBAT VOUTC VBATC 0 PD VREFO VREFLD VMPP slcr
XBRD VIN LXA LXB VOUT VBAT VOUTC VBATC PD VREFO VREFLD VMPP 0 board vdd={vdd} vs={vs} pd_until={t_release}
Iload VOUT 0 20n

* a long power-down: CIN has charged to the open-circuit voltage
.ic v(VOUT)={vo0} v(VIN)={vs} v(VBAT)={vdd}
* an operating point with PD high, where every latch is reset, starts the run; nanoamp branches need
* abstol below 1 pA, and 1 pS of gmin on every node would add nA of supply current; 10 TOhm from
* every node to ground (rshunt) lets that operating point converge, for at most 0.1 pA a node;
* KLU solves the matrix in half the time of the default solver
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 gmin=1e-15 rshunt=1e13 klu
.tran 2n {t_stop} 0 500n
.save v(VOUT) v(VIN) v(LXA) v(LXB) v(XDUT.vmax) v(XDUT.bias_ok) v(XDUT.cld) v(XDUT.co) v(XDUT.cmpp)
+ v(XDUT.burst) i(v.xbrd.vl)

.control
run
write wake.raw
rusage time
.endc
.meas tran t_release_s param='t_release'
.end
