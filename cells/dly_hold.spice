* dly_hold: battery-assist hold time, C/ib ramp from a mirror of ib
.subckt dly_hold run done ib voutc gnd side=33.7u

* ib diode: the bias block sinks 20 nA out of ib; W/L 0.5/4, VSG about 0.36 V
XPd ib ib voutc voutc sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* run inverter
XMrbn rb run gnd gnd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMrbp rb run voutc voutc sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ramp: 1:1 copy of ib into the MIM while run is high, t = C Vtrip / ib: 1.71 pF (side 33.7 um)
* and 50 us at 20 nA
XP1 p1d ib voutc voutc sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP1s vx rb p1d voutc sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC1 vx gnd cap_cmim w={side} l={side}
* reset: 1.71 pF from 1 V in about 100 ns; with ib at 0 its off-leakage outweighs
* XP1's, so vx stays within a few mV of gnd however long run stays high
XMr vx rb gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCw1 vx gnd cparasitic c=10f

* trip: hv NMOS against 2 ib; hv: trips at VGS about 0.58 V at 40 nA, and leaks 0.01 pA, so with ib
* at 0 the pull-ups' pA hold u high and done low. No hysteresis: the ramp crosses the trip once and
* monotonically, and a feedback from done onto u (the second ib cut once tripped) closed a loop of
* high gain through the output stages, a fold that ended whole-circuit runs (dly_hold-runt-done.md)
XMt u vx gnd gnd sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP2 u ib voutc voutc sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP2b u ib voutc voutc sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* reset of u: run low and vx discharged. The hv PMOS gated by vx stays off (nA) while vx sits at the
* trip level, so done falls only once vx is reset, after the logic that lowered run has settled; a
* pull-up on run alone beat the trip device's 40 nA at once and ended done as a runt (dly_hold-runt-done.md).
* At vx 0 it gives 0.6-9.7 uA (ss 0 C at 0.8 V to ff 70 C at 1.05 V), at vx 0.5 V 3 pA to 0.5 uA
XPr pr run voutc voutc sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPv u vx pr voutc sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* u and done at what a drawn cell carries
XCw2 u gnd cparasitic c=15f
XCw6 pr gnd cparasitic c=1f

* output: three inverters, one stdcell input. No Schmitt trigger and no snap from done back onto u:
* either adds a regenerative fold that ngspice must cross in one step at the slow trip. One inverter
* passed u's edge on at a gain of about 10, 170 ns through the logic's threshold at ss_cold, and the
* whole-circuit wake stopped where ctl's latch took that slow edge; two more stages bring it to a
* few ns without a fold (dly_hold-runt-done.md)
XMdn da u gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdp da u voutc voutc sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMen db da gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMep db da voutc voutc sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMon done db gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMop done db voutc voutc sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCw7 da gnd cparasitic c=2f
XCw8 db gnd cparasitic c=2f
XCw3 done gnd cparasitic c=10f
XCw5 rb gnd cparasitic c=5f
XCw4 ib gnd cparasitic c=5f
.ends dly_hold
