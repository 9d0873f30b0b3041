* hcmp_n: hysteretic comparator, NMOS input
.subckt hcmp_n vinp vinn out ib vmax voutc gnd pd
* bias and tail
* ib diode: L 4u for mirror accuracy; 0.47 V at 5 nA, 0.66 V at 250 nA (tt)
XMb ib ib gnd gnd sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* tail 0.875 ib: the clamp reference takes the other 0.125 ib
XMt tail ib gnd gnd sg13_hv_nmos w=1.75u l=4u as=0.595p ad=0.595p ps=4.18u pd=4.18u
* pd: pulls the bias gate to gnd, every mirror off
XMbpd ib pd gnd gnd sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* dv/dt boost
* source-coupled tail: W/L 15 over a 0.6 ib sink sets s near 0.1 V; a fall of vinp
* drags s down and raises this current as exp(ds/UT), up to Cb*dv/dt
XMbn tail ib s gnd sg13_hv_nmos w=12u l=0.8u as=4.08p ad=4.08p ps=24.68u pd=24.68u
* sink 0.6 ib, the standing part of the boosted tail
XMss s ib gnd gnd sg13_hv_nmos w=1.2u l=4u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* 3 pF: 27 nA at 9.1 mV/us; 30 pA (nothing) at a 10 mV/ms droop
XCb vinp s cap_cmim w=44.7u l=44.7u
* pd: grounds s, no charge left moving in power-down; at release the boost tail surges
* for a few us until Mss and the tail recharge s
XMspd s pd gnd gnd sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* input pair
* 2+2 instances (ABBA when drawn), 30 um2 a side: 3 sigma offset 5 mV from A_VT 7 mV*um;
* W/L 6.7 a side keeps the pair in weak inversion at 250 nA (burst hysteresis as idle)
XM1a d1 vinp tail gnd sg13_hv_nmos w=10u l=1.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2a d2 vinn tail gnd sg13_hv_nmos w=10u l=1.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2b d2 vinn tail gnd sg13_hv_nmos w=10u l=1.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1b d1 vinp tail gnd sg13_hv_nmos w=10u l=1.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* loads
* diode loads W/L 2.5: VSG 0.50 V idle (tt) and 0.76 V in a burst at ss, 0 C
XM3 d1 d1 vmax vmax sg13_hv_pmos w=2.5u l=1u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XM4 d2 d2 vmax vmax sg13_hv_pmos w=2.5u l=1u as=0.85p ad=0.85p ps=5.68u pd=5.68u
* cross-coupled loads 1.56x the diodes: nUT*ln(1.56) = 13 mV, less the early regeneration
* that the clamps allow, gives trips near +-9 mV
XM6 d1 d2 vmax vmax sg13_hv_pmos w=3.9u l=1u as=1.326p ad=1.326p ps=8.48u pd=8.48u
XM7 d2 d1 vmax vmax sg13_hv_pmos w=3.9u l=1u as=1.326p ad=1.326p ps=8.48u pd=8.48u
* off-node clamps
* The off node would rise to vmax and must then fall 0.6 V on about 30 fF before the latch
* flips. Each clamp holds it about 4 nUT above the diode level instead, and returns the
* current it takes into the tail, so the cell draws nothing more.
XMc1 tail vc d1 vmax sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc2 tail vc d2 vmax sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* clamp reference: two W/L 4 diodes at 0.125 ib put vc two diode drops below vmax
XMr1 r1 r1 vmax vmax sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMr2 vc vc r1 vmax sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMrs vc ib gnd gnd sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* output latch
* pull-ups 3.5x the diodes: past the latch limit at ss, 0 C, little gate charge on d1, d2
XM8 o2 d1 vmax vmax sg13_hv_pmos w=3.5u l=0.4u as=1.19p ad=1.19p ps=7.68u pd=7.68u
XM9 o1 d2 vmax vmax sg13_hv_pmos w=3.5u l=0.4u as=1.19p ad=1.19p ps=7.68u pd=7.68u
* current-starved NMOS latch: holds o1, o2 at the rails with no standing current
XMla o1 o2 ls gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMlb o2 o1 ls gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* latch limit 2 ib: 500 nA in a burst pulls o1 through its 1.6 V in about 0.1 us
XMlim ls ib gnd gnd sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* down-shifter
* NOR on VOUTC: o1 swings 0..vmax, so its PMOS is off when o1 is high; pd forces out low
* with the pd PMOS open. o1 is left to float up in power-down: a pull-down there would
* carry the M9 leakage (40 pA at ff, 70 C)
XMp1 nx pd voutc voutc sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp2 out o1 nx voutc sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn1 out o1 gnd gnd sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMn2 out pd gnd gnd sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends
