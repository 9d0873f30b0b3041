* wake: power-down released with vO at vo0 and CIN charged to vS; prints the time until vO settles in its window, vO's peak, cpu_s
.include ../cells/slcr.spice
.include board.spice

.param vo0=0.8

XDUT VIN LXA LXB VOUT VBAT VOUTC VBATC 0 PD VREFO VREFLD VMPP slcr
XBRD VIN LXA LXB VOUT VBAT VOUTC VBATC PD VREFO VREFLD VMPP 0 board vdd={vdd} vs={vs} pd_until=20u
Iload VOUT 0 20n

* a long power-down: CIN has charged to the open-circuit voltage
.ic v(VOUT)={vo0} v(VIN)={vs} v(VBAT)={vdd}
* nanoamp branches need abstol below 1 pA; the run starts at power-on with PD high (uic): with PD high
* most nodes are held only by off devices at pA, and at ss_cold no operating point converged, with or
* without 1 to 10 TOhm from every node to ground; PD resets every latch during the first 20 us
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 gmin=1e-15 rshunt=1e13 klu
* the whole 1 ms that the specification allows, and 100 us more; the run is not paused, since runs
* paused and resumed as the assist starts failed to converge there at ss_cold
.tran 2n 1.1m 0 500n uic
.save v(VOUT) v(VIN) v(LXA) v(LXB) v(XDUT.vmax) v(XDUT.bias_ok) v(XDUT.cld) v(XDUT.co) v(XDUT.cmpp)
+ v(XDUT.burst) i(v.xbrd.vl) v(PD)

.control
run
write wake.raw
* CPU seconds of this ngspice process
echo cpu_s = `awk 'BEGIN{p="self"; while(n<6){n++; f="/proc/" p "/stat"; getline l < f; close(f); split(l,a," "); if(a[2]=="(ngspice)"){printf "%.2f",(a[14]+a[15]+a[16]+a[17])/100; exit}; p=a[4]}}'`
.endc
.end
