* static: 20 nA load for one whole output-loop period; prints the lowest and highest vO, harvested power and assist entries
.include ../cells/slcr.spice
.include board.spice

.param t_settle=2m t_stop=200m
* start near a trip point, so that 200 ms hold a whole output-loop period: just over CP_O's rising trip
* where the source carries the load, just over CP_LD's falling trip where the battery must help
.param vo_start={vs < 0.3 ? 0.975 : 1.016}

XDUT VIN LXA LXB VOUT VBAT VOUTC VBATC 0 PD VREFO VREFLD VMPP slcr
XBRD VIN LXA LXB VOUT VBAT VOUTC VBATC PD VREFO VREFLD VMPP 0 board vdd={vdd} vs={vs} pd_until=20u
Iload VOUT 0 20n

.ic v(VOUT)={vo_start} v(VIN)={0.59*vs-1m} v(VBAT)={vdd}
* an operating point with PD high, where every latch is reset, starts the run; nanoamp branches need
* abstol below 1 pA, and 1 pS of gmin on every node would add nA of supply current; 10 TOhm from
* every node to ground (rshunt) lets that operating point converge, for at most 0.1 pA a node;
* KLU solves the matrix in half the time of the default solver
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 gmin=1e-15 rshunt=1e13 klu
* steps of at most 1 us: with 5 us or 50 us steps the run stopped ('timestep too small') where a
* slow comparator edge (CP_MPP, the bias_ok detector) sets off the logic and the power switches
.tran 2n {t_stop} 0 1u
.save v(VOUT) v(VIN) v(XDUT.burst) v(XDUT.bias_ok) v(XDUT.co) v(XDUT.cld)

.control
run
write static.raw
rusage time
.endc
.meas tran t_settle_s param='t_settle'
.meas tran vs_v param='vs'
.end
