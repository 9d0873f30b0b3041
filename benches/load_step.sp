* load_step: 20 nA to 1 mA soon after bias_ok, held for five load-dump cycles, back to 20 nA; prints tR+, undershoot, overshoot, cycle minima, burst points a microsecond, cpu_s
.include ../cells/slcr.spice
.include board.spice

XDUT VIN LXA LXB VOUT VBAT VOUTC VBATC 0 PD VREFO VREFLD VMPP slcr
XBRD VIN LXA LXB VOUT VBAT VOUTC VBATC PD VREFO VREFLD VMPP 0 board vdd={vdd} vs={vs} pd_until=20u

* radio load: 20 nA until the controller is up; the steps are set once bias_ok has risen
Iload VOUT 0 pwl(0 20n 1 20n)

* worst phase: vO at CP_O's rising trip plus one packet, vIN just under VMPP
.ic v(VOUT)=1.031 v(VIN)={0.59*vs-2m} v(VBAT)={vdd}
* an operating point with PD high, where every latch is reset, starts the run; nanoamp branches need
* abstol below 1 pA, and 1 pS of gmin on every node would add nA of supply current; 10 TOhm from
* every node to ground (rshunt) lets that operating point converge, for at most 0.1 pA a node
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 gmin=1e-15 rshunt=1e13 klu
.tran 2n 2m 0 100n
.save v(VOUT) v(VIN) v(LXA) v(LXB) i(v.xbrd.vl) v(XDUT.vmax) v(XDUT.cld) v(XDUT.co) v(XDUT.cmpp)
+ v(XDUT.burst) v(XDUT.zc) v(XDUT.bias_ok) v(XDUT.g_mgb) v(XDUT.g_mb)

.control
* wait for the reference
stop when v(xdut.bias_ok) > 0.5
run
let t_ok = time[length(time)-1]

* 1 mA with a 100 ns edge from 5 us after bias_ok
let t_step = t_ok + 5u
let t_step_end = t_step + 100n
alter @iload[pwl] = [ 0 20n $&t_step 20n $&t_step_end 1m 1 1m ]
delete all
stop when time > $&t_step
resume

* held for five load-dump cycles: five falls of CP_LD and the assist packets after each
let cycle = 0
while cycle < 5
  delete all
  stop when v(xdut.cld) < 0.5
  resume
  delete all
  stop when v(xdut.cld) > 0.5
  resume
  let cycle = cycle + 1
end

* back to 20 nA with a 100 ns edge
let t_fall = time[length(time)-1]
let t_fall_end = t_fall + 100n
alter @iload[pwl] = [ 0 20n $&t_step 20n $&t_step_end 1m $&t_fall 1m $&t_fall_end 20n 1 20n ]

* after the falling step: run until assist has ended, then 20 us more
delete all
stop when v(xdut.burst) < 0.5
resume
let t_quiet = time[length(time)-1] + 20u
delete all
stop when time > $&t_quiet
resume

write load_step.raw
echo "t_ok_s = $&t_ok"
echo "t_step_s = $&t_step"
echo "t_fall_s = $&t_fall"
* CPU seconds of this ngspice process
echo cpu_s = `awk 'BEGIN{p="self"; while(n<6){n++; f="/proc/" p "/stat"; getline l < f; close(f); split(l,a," "); if(a[2]=="(ngspice)"){printf "%.2f",(a[14]+a[15]+a[16]+a[17])/100; exit}; p=a[4]}}'`
.endc
.end
