* dly_eb: battery-assist energize delay, timing current (VBATC - VOUTC)/R
.subckt dly_eb start done vbatc voutc gnd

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
* drawn latch nodes: the gates, junctions and wiring of a placed cell
XCw1 q gnd cparasitic c=15f
XCw2 qn gnd cparasitic c=15f

* latch buffer
* the run is ended from qd, two gate delays behind q, so the comparator and the
* timer are reset only once the latch has switched
XMqbn qb q gnd gnd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMqbp qb q voutc voutc sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMqdn qd qb gnd gnd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMqdp qd qb voutc voutc sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCw3 qb gnd cparasitic c=5f
XCw4 qd gnd cparasitic c=5f

* en = NOR(sb, qd): runs from start rising until the latch has switched
XMen1 en sb gnd gnd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMen2 en qd gnd gnd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMen3 en_s sb voutc voutc sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMen4 en qd en_s voutc sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* enb drives the resets
XMenbn enb en gnd gnd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMenbp enb en voutc voutc sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCw5 en gnd cparasitic c=5f
XCw6 enb gnd cparasitic c=5f

* done output: one stdcell input; PMOS L 0.3u cuts its idle leakage
XMdn done qn gnd gnd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMdp done qn voutc voutc sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* battery switch
* hv PMOS at the VBATC end, its gate swb shifted to the battery level; about
* 1 kOhm at VSG 1.6 V, 0.4 % of R. Only hv devices touch vbatc, rt and swb.
XMtop rt swb vbatc vbatc sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* pull-down on en at VGS = voutc: 3 uA at ss 0 C, VOUTC 0.8 V; no lv device
* under it, so swb can sit at vbatc
XMpd swb en gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* pull-up also gated by en: 0.5 uA at most while running (VSG vB - vO), strong
* once en falls
XMpu swb en vbatc vbatc sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCw7 swb gnd cparasitic c=5f

* timing current: (vbatc - voutc)/R through rppd, 2-4 uA for vB 1.6-2.0 V
* rppd 6 x 97 um, 300 kOhm: R times its own capacitance stays near 10 ns
XR1 rt nr gnd rppd w=0.5u l=97u b=5
* nr parked at 0 while idle: the battery switch takes about 8 ns to open, and the
* timing current would lift nr 0.4 V above voutc once pb is off. Every run then
* starts from 0, and the time to charge nr scales with R C like the ramp.
XMnr nr enb gnd gnd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCw8 rt gnd cparasitic c=5f
XCw9 nr gnd cparasitic c=10f

* replica loop
* pa carries half of pb's current at half its width, so nr = voutc and R sees
* vbatc - voutc. lv PMOS at L 0.5u: VSG 0.47 V at 4 uA, ss 0 C, which leaves
* gp 0.33 V at VOUTC 0.8 V. Every PMOS and every NMOS of the mirrors is drawn
* from one finger (2/0.5 and 1/0.5): in weak inversion the narrow-width shift
* of 1u against 2u fingers moved the ratio by 25 % between corners.
* pb's well on voutc, not nr: the gp kick would pull nr below ground through
* the gate-to-well capacitance; nr = voutc while running, so no body effect
XPb db gp nr voutc sg13_lv_pmos w=8u l=0.5u ng=4 as=1.36p ad=1.02p ps=11.36u pd=8.04u
XPa gp gp voutc voutc sg13_lv_pmos w=4u l=0.5u ng=2 as=0.9p ad=0.68p ps=6.52u pd=4.68u
* pc: a quarter of the timing current into the ramp capacitor
XPc vc gp voutc voutc sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* px: a quarter into the cascode bias
XPx vcas gp voutc voutc sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* gp parked at voutc while idle: pa, pb, pc, px off
XMgp gp en voutc voutc sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCw10 gp gnd cparasitic c=5f

* wide-swing cascode mirror, 2:1 into pa
* Md's gate is on db, so both mirror drains sit one cascode VGS below vcas
* (about 0.1 V) and gp needs only 0.2 V; W/L 4 keeps db at 0.21 V or more at
* ff 70 C, 1.5 uA, for the cascode's saturation
XMcd db vcas nd gnd sg13_lv_nmos w=2u l=0.5u ng=2 as=0.45p ad=0.34p ps=4.52u pd=2.68u
XMd nd db gnd gnd sg13_lv_nmos w=2u l=0.5u ng=2 as=0.45p ad=0.34p ps=4.52u pd=2.68u
XMc gp_c vcas gp_m gnd sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMm gp_m db gnd gnd sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* switch above the cascode, off while idle: the lv NMOS below leak 350 pA/um at
* L 0.5u, this short one 22 pA/um; in triode while running
XMsw gp en gp_c gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* cascode bias: px's quarter into a diode at 8x the cascodes' density,
* so vcas - VGS(Mc) is n UT ln 8, about 0.1 V
XMcb vcas vcas gnd gnd sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* db held at 0 while idle; every gate on it is then off
XMdr db enb gnd gnd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCw11 db gnd cparasitic c=5f
XCw12 nd gnd cparasitic c=2f
XCw13 gp_m gnd cparasitic c=2f
XCw14 gp_c gnd cparasitic c=2f
XCw15 vcas gnd cparasitic c=3f

* start-up kicks
* kg falls with en and drops gp by about 0.5 V, near its running level, so pb
* conducts at once even at vB 1.6 V; kc rises after enb and lifts vcas to the
* cascodes' bias. Each returns
* through 200 kOhm in about 10 ns, once the run has ended and the clamps (Mgp on
* gp, Mcr on vcas) hold: no kick reaches a bias node as the latch switches.
* A resistor, not a long gate: a long lv gate that is on while idle tunnels 20-80 pA.
XMkgn kg en gnd gnd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMkgp kg_r en voutc voutc sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRkg kg_r kg gnd rhigh w=0.5u l=34u b=1
XCk2 kg gp cap_cmim w=6.8u l=6.8u
XMkcp kc enb voutc voutc sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMkcn kc_r enb gnd gnd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRkc kc kc_r gnd rhigh w=0.5u l=34u b=1
XCk kc vcas cap_cmim w=5.2u l=5.2u
XCv vcas gnd cap_cmim w=4.45u l=4.45u
XCw16 kg gnd cparasitic c=3f
XCw17 kc gnd cparasitic c=3f
* vcas held at 0 while idle, so every run starts from the same kick
XMcr vcas enb gnd gnd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* about 0.6 uA keeps the cascodes on until px conducts; it adds to Mcb's current
XMst1 vst enb voutc voutc sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMst2 vcas gnd vst voutc sg13_lv_pmos w=0.15u l=5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ramp
* 0.65 pF MIM: (vB - vO) tEB = 4 x 0.65p x R x 0.6 voutc = 0.47 V us, plus the
* start-up and the comparator; centred so that ipk stays within 3.3-6.1 mA over
* the corners, vB 1.6-2.0 V and VOUTC 0.8-1.0 V
XC1 vc gnd cap_cmim w=20.8u l=20.8u
XMrc vc enb gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCw18 vc gnd cparasitic c=10f

* trip reference: capacitive divider, vref = 0.6 voutc, no static current
* top plate driven by an inverter after enb, so the reset is off before it rises
XMtpn vtop enb gnd gnd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMtpp vtop enb voutc voutc sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 331 fF and 200 fF plus about 18 fF of gate and wire: ratio 0.60
XCt vtop vref cap_cmim w=14.8u l=14.8u
XCb vref gnd cap_cmim w=11.5u l=11.5u
XMrr vref enb gnd gnd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCw19 vref gnd cparasitic c=5f

* comparator, biased from the mirror: its delay also scales as 1/(vB - vO)
* input pair: W/L 1/1, 3 sigma offset about 15 mV, 15 ns on the 1 V/us ramp
XM1 o1 vc tail gnd sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2 d2 vref tail gnd sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* mirror load, diode on the reference side: o1 high while vc < vref
XM3 d2 d2 voutc voutc sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM4 o1 d2 voutc voutc sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* tail: about a sixth of the timing current, under a short switch on en (idle leakage)
XM5s tail en tail_m gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM5 tail_m db gnd gnd sg13_lv_nmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* o1 and d2 parked high while disabled
XM6 o1 en voutc voutc sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM6b d2 en voutc voutc sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* second stage: common source, sink from the mirror
XM7 trip o1 voutc voutc sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM8 trip db gnd gnd sg13_lv_nmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM9 trip enb gnd gnd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCw20 o1 gnd cparasitic c=5f
XCw21 trip gnd cparasitic c=15f
XCw22 tail gnd cparasitic c=2f
.ends dly_eb
