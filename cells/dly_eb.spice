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
* en = NOR(sb, q): runs from start rising until done, so nothing is biased after the trip
XMen1 en sb gnd gnd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMen2 en q gnd gnd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMen3 en_s sb voutc voutc sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMen4 en q en_s voutc sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* enb drives the resets and the charge switch
XMenbn enb en gnd gnd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMenbp enb en voutc voutc sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* done output: one stdcell input; PMOS L 0.3u cuts its idle leakage
XMdn done qn gnd gnd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMdp done qn voutc voutc sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCw1 q gnd cparasitic c=2f
XCw2 qn gnd cparasitic c=2f
XCw3 en gnd cparasitic c=3f
XCw4 enb gnd cparasitic c=4f

* timing current: (vbatc - voutc)/R through rppd, 2-3.7 uA for vB 1.6-2.0 V
* rppd 6 x 97 um, 300 kOhm: R times its own capacitance stays near 10 ns
XR1 vbatc nr gnd rppd w=0.5u l=97u b=5
* replica loop: pa carries 5/16 of pb's current and has 5/16 of its width, so
* nr = voutc and the resistor sees exactly vbatc - voutc; loop gain 1/(gm R) about 0.1
* pb: hv, its own well on nr (nr idles at vbatc); W/L 20, VSG about 0.68 V at 2.7 uA;
* small, as the start-up slews the 45 fF on gp with the mirror's current
XPb db gp nr nr sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* hv switch and cascode in one: gate sw_g at the voutc level, so nd stays below
* voutc - Vth; W/L 180 passes 2 uA at ss 0 C with VGS 0.75 V and body effect
XMsw db sw_g nd gnd sg13_hv_nmos w=80u l=0.45u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
* its gate driver: 160 fF in 5 ns; PMOS L 0.5u for 2 pA idle leakage
XMgsn sw_g enb gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMgsp sw_g enb voutc voutc sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* nd: lv NMOS diode, VGS about 0.2 V at 2.7 uA, leaves the switch its VGS
XMd nd nd gnd gnd sg13_lv_nmos w=24u l=1u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMdr nd enb gnd gnd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* mirror 1:4 into pa (the diode carries pb's current and px's), with a cascode that
* holds gp_m at nd:
* the L 1u lv NMOS gains 0.8 %/10 mV of VDS, and gp sits 0.1-0.3 V above nd
XMm gp_m nd gnd gnd sg13_lv_nmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMc gp_c vcas gp_m gnd sg13_lv_nmos w=2.5u l=0.5u as=0.85p ad=0.85p ps=5.68u pd=5.68u
* cascode bias: diode on nd fed by px (a quarter of the timing current), same density
* as the cascode, so vcas - VGS = nd
XMcb vcas vcas nd gnd sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPx vcas gp voutc voutc sg13_hv_pmos w=2.5u l=0.5u as=0.85p ad=0.85p ps=5.68u pd=5.68u
* start-up: 40 fF from sw_g lifts vcas by about 0.5 V as the cell starts, and about
* 50 nA (1-3 % of the timing current) keeps the cascode on until px conducts;
* the long device's gate is static, the switch is short
XCk sw_g vcas cap_cmim w=5.1u l=5.1u
* 30 fF fixed on vcas: the off gates on it are only a few fF, so without it the
* kick would be nearly the whole swing of sw_g
XCv vcas gnd cap_cmim w=4.45u l=4.45u
* vcas held at 0 while idle, so every run starts from the same kick; the clamp's gate
* vcr = NOR(en, sw_g) lets go before sw_g rises and grips after sw_g falls, so the
* falling kick starts from 0.5 V and vcas never goes below about 0.1 V
XMcr vcas vcr gnd gnd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* hv pull-downs: off while idle, where lv NMOS would leak 3.4 pA each
XMvc1 vcr en gnd gnd sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMvc2 vcr sw_g gnd gnd sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMvc3 vcr_s en voutc voutc sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMvc4 vcr sw_g vcr_s voutc sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMst1 vst enb voutc voutc sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMst2 vcas gnd vst voutc sg13_lv_pmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* hv switch above the cascode, in triode while running: stops the idle leakage
XMsw2 gp sw_g gp_c gnd sg13_hv_nmos w=5u l=0.45u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XPa gp gp voutc voutc sg13_hv_pmos w=3.125u l=0.5u as=1.0625p ad=1.0625p ps=6.93u pd=6.93u
* gp parked at voutc while idle: pa, pc off
XMgp gp en voutc voutc sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 25 fF from enb drops gp by about 0.3 V as the cell starts: pb gets VSG 0.9 V
* even at vB 1.6 V, so the loop starts in the same 20-30 ns whatever db held
XCk2 enb gp cap_cmim w=4u l=4u
* pc: a quarter of the timing current into the ramp capacitor
XPc vc gp voutc voutc sg13_hv_pmos w=2.5u l=0.5u as=0.85p ad=0.85p ps=5.68u pd=5.68u
* 0.61 pF MIM: (vB - vO) tEB = 4 x 0.61 R C voutc = 0.45 V us, plus the start-up and
* the comparator, less the charge that nr and db give up when the switch closes
XC1 vc gnd cap_cmim w=20.13u l=20.13u
XMrc vc enb gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCw5 vc gnd cparasitic c=10f
XCw11 nr gnd cparasitic c=10f
XCw12 db gnd cparasitic c=5f
XCw13 nd gnd cparasitic c=5f
XCw14 gp gnd cparasitic c=5f
XCw16 gp_m gnd cparasitic c=2f
XCw17 vcas gnd cparasitic c=2f
XCw18 gp_c gnd cparasitic c=2f
XCw15 sw_g gnd cparasitic c=5f

* trip reference: capacitive divider, vref = 0.6 voutc, no static current
* top plate driven by an inverter after enb, so the reset is off before it rises
XMtpn vtop enb gnd gnd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMtpp vtop enb voutc voutc sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 331 fF and 200 fF plus about 18 fF of gate and wire: ratio 0.60
XCt vtop vref cap_cmim w=14.8u l=14.8u
XCb vref gnd cap_cmim w=11.5u l=11.5u
XMrr vref enb gnd gnd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCw6 vref gnd cparasitic c=5f

* comparator, biased by an eighth of the timing current: its delay also scales as 1/(vB - vO)
* input pair: W/L 1/1, 3 sigma offset about 15 mV, 15 ns on the 1 V/us ramp
XM1 o1 vc tail gnd sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2 d2 vref tail gnd sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* mirror load, diode on the reference side: o1 high while vc < vref
XM3 d2 d2 voutc voutc sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM4 o1 d2 voutc voutc sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* tail: 1:8 from nd under a short switch on en (idle leakage of the stack)
XM5s tail en tail_m gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM5 tail_m nd gnd gnd sg13_lv_nmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* o1 and d2 parked high while disabled
XM6 o1 en voutc voutc sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM6b d2 en voutc voutc sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* second stage: common source, sink 1:8 from nd
XM7 trip o1 voutc voutc sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM8 trip nd gnd gnd sg13_lv_nmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM9 trip enb gnd gnd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCw7 o1 gnd cparasitic c=2f
XCw8 trip gnd cparasitic c=2f
XCw9 tail gnd cparasitic c=2f
.ends dly_eb
