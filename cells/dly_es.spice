* dly_es: R*C energize delay, comparator biased only while it runs
.subckt dly_es start done voutc gnd

* start inverter and done latch
* idle: devices off then are NMOS 0.15/0.13 (3.4 pA) or PMOS L 0.3u (4x less than 0.13u);
* devices on then are 0.15/0.13, as gate tunnelling is about 40 pA/um2 at 1 V
XMsbn sb start gnd gnd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMsbp sb start voutc voutc sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* q = NOR(sb, qn): latch side reset by start low
XMq1 q sb gnd gnd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMq2 q qn gnd gnd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMq3 q_s sb voutc voutc sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMq4 q qn q_s voutc sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* qn = NOR(trip, q): latch side set by the comparator
XMqn1 qn trip gnd gnd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMqn2 qn q gnd gnd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMqn3 qn_s trip voutc voutc sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMqn4 qn q qn_s voutc sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* latch buffer
* the run is ended from qd, two gate delays behind q, so the comparator and the
* ramp are reset only once the latch has switched
XMqbn qb q gnd gnd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMqbp qb q voutc voutc sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMqdn qd qb gnd gnd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMqdp qd qb voutc voutc sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* en = NOR(sb, qd): runs from start rising until the latch has switched
XMen1 en sb gnd gnd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMen2 en qd gnd gnd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMen3 en_s sb voutc voutc sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMen4 en qd en_s voutc sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* enb drives the resets and the charge switch
XMenbn enb en gnd gnd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMenbp enb en voutc voutc sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* done output: one stdcell input; PMOS L 0.3u cuts its idle leakage
XMdn done qn gnd gnd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMdp done qn voutc voutc sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* drawn latch nodes: the gates, junctions and wiring of a placed cell
XCw1 q gnd cparasitic c=15f
XCw2 qn gnd cparasitic c=15f
XCw3 qb gnd cparasitic c=5f
XCw4 qd gnd cparasitic c=5f
XCw11 en gnd cparasitic c=5f
XCw12 enb gnd cparasitic c=5f

* R*C ramp toward voutc: vc = voutc*(1-exp(-t/RC))
* charge switch: 25 kOhm at VSG 1 V, 2 % of R; L 0.5u for 2 pA off-leakage
XMsw rtop enb voutc voutc sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* rppd 16 x 129 um, 1.07 MOhm: RC 2.28 us with 2 pF, trip at 0.61 voutc after 0.95 RC;
* centred so that the corners' R*C (0.82x to 1.20x) stay inside 1.8-2.65 us
XR1 rtop vc gnd rppd w=0.5u l=129u b=15
* 2 pF MIM, 1.5 fF/um2
XC1 vc gnd cap_cmim w=36.5u l=36.5u
* ramp reset: 2 pF from 0.6 V, tau 30 ns
XMrc vc enb gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCw5 vc gnd cparasitic c=10f

* trip reference: capacitive divider, vref = 0.6 voutc, no static current
* top plate driven by an inverter after enb, so the reset is off before it rises
XMtpn vtop enb gnd gnd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMtpp vtop enb voutc voutc sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 331 fF and 200 fF plus about 18 fF of gate and wire: ratio 0.60
XCt vtop vref cap_cmim w=14.8u l=14.8u
XCb vref gnd cap_cmim w=11.5u l=11.5u
XMrr vref enb gnd gnd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCw6 vref gnd cparasitic c=5f

* comparator, biased by en only
* input pair: W/L 1/1, 3 sigma offset about 15 mV, 4 % of tES (the ramp is at 0.17 V/us)
XM1 o1 vc tail gnd sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2 d2 vref tail gnd sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* mirror load, diode on the reference side: o1 high while vc < vref
XM3 d2 d2 voutc voutc sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM4 o1 d2 voutc voutc sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* tail: mirror of the bias branch, 1:1, under a short switch on en:
* the stack keeps the idle pair (220 pA/um at L 1u) from leaking
XM5s tail en tail_m gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM5 tail_m nb gnd gnd sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* o1 and d2 parked high while disabled: no slow-settling node after a run
XM6 o1 en voutc voutc sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM6b d2 en voutc voutc sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* second stage: common source, sink 1:1 from the bias branch
XM7 trip o1 voutc voutc sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM8 trip nb gnd gnd sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM9 trip enb gnd gnd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* bias branch: long-channel PMOS on enb into an NMOS diode, about 0.5 uA;
* the mirrors have short gates, so en does not kick the tail or trip nodes
XMb1 nb enb voutc voutc sg13_lv_pmos w=0.15u l=5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMb2 nb nb gnd gnd sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb3 nb enb gnd gnd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCw10 nb gnd cparasitic c=2f
XCw7 o1 gnd cparasitic c=5f
XCw8 trip gnd cparasitic c=15f
XCw9 tail gnd cparasitic c=2f
.ends dly_es
