* hcmp_p: hysteretic comparator, PMOS input
.subckt hcmp_p vinp vinn out ib voutc gnd pd
* bias and tail
* ib diode on VOUTC: the bias block sinks 1 nA through it
XMb ib ib voutc voutc sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* tail 0.7 ib: with the diode, 1.7 nA of the 2 nA budget
XMt tail ib voutc voutc sg13_hv_pmos w=0.7u l=4u as=0.238p ad=0.238p ps=2.08u pd=2.08u
* pd: lifts the bias gate to VOUTC, tail and latch limit off
XMbpd ib pdb voutc voutc sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* input pair
* hv PMOS: VSG 0.6-0.7 V (body effect) puts the tail near 0.77 V, headroom for the pair
* over the 0.4 V NMOS diodes at a 0.09 V input; 2+2 instances (ABBA when drawn),
* 30 um2 a side: 3 sigma 3.5 mV
XM1a d1 vinp tail voutc sg13_hv_pmos w=2u l=7.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2a d2 vinn tail voutc sg13_hv_pmos w=2u l=7.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2b d2 vinn tail voutc sg13_hv_pmos w=2u l=7.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1b d1 vinp tail voutc sg13_hv_pmos w=2u l=7.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* loads
* hv NMOS: lv diodes sit under 4 UT at ff, 70 C (no saturation)
* d2 side, sets the falling trip: 4 um2 diode, 4.5 um2 mirror at 1.126x puts it
* nUT*ln(1.126) = 5 mV below vinn; 3 sigma about 17 mV from A_VT 7 mV*um
XM4 d2 d2 gnd gnd sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6 d1 d2 gnd gnd sg13_hv_nmos w=2.25u l=2u as=0.765p ad=0.765p ps=5.18u pd=5.18u
* d1 side, sets the rising trip (1.0x, on vinn): 2 um2 each, since the charge on d1 is
* what a packet must move; 3 sigma about 25 mV
XM3 d1 d1 gnd gnd sg13_hv_nmos w=1.4u l=1.4u as=0.476p ad=0.476p ps=3.48u pd=3.48u
XM7 d2 d1 gnd gnd sg13_hv_nmos w=1.4u l=1.4u as=0.476p ad=0.476p ps=3.48u pd=3.48u
* output latch
* pull-downs mirror the diode sides at 4-9x their W/L, well above the latch limit;
* M8 small to keep the charge on d1 low
XM8 o2 d1 gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM9 o1 d2 gnd gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* current-starved PMOS latch: rails with no standing current
XMla o1 o2 ls voutc sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMlb o2 o1 ls voutc sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* latch limit 0.5 ib
XMlim ls ib voutc voutc sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMopd o2 pd gnd gnd sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* output gates
* hv devices on VOUTC: lv leakage at ff, 70 C would eat the 2 nA budget
XMo1 o2b o2 gnd gnd sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMo2 o2b o2 voutc voutc sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp1 nx pd voutc voutc sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp2 out o2b nx voutc sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMn1 out o2b gnd gnd sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMn2 out pd gnd gnd sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi1 pdb pd gnd gnd sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi2 pdb pd voutc voutc sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends
