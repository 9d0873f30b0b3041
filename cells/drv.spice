* drv: level shifters and gate drivers

* up-shifter, VOUTC logic to vmax
.subckt drv_lsu in in_n out out_n vmax voutc gnd
* local inverse of in: lv, stacked for about 10 pA of leakage at tt
XMI1 in_n in ip voutc sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI2 ip in voutc voutc sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI3 in_n in in_x gnd sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMI4 in_x in gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* reset: hv pull-down on out, against the keeper alone
XMR out in_n gnd gnd sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* set: hv pull-down into a PMOS diode, mirrored three times onto out. The series NMOS on out_n
* ends the pulse once out is up, so neither state draws current and no load PMOS fights the
* pull-downs, whatever vmax - VOUTC.
XMS1 s1 in gnd gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS2 a out_n s1 gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMD a a vmax vmax sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMM out a vmax vmax sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* bleeder, 0.7 uA: takes a to vmax after each pulse, where a floating diode creeps for microseconds
XMB a gnd vmax vmax sg13_hv_pmos w=0.3u l=12u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* keeper, weak: 2 uA at vmax 2.0 V, ss 0 C, against 24 uA of reset pull-down at VOUTC 0.8 V
XMK out out_n vmax vmax sg13_hv_pmos w=0.3u l=4u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* out_n: trips above mid-rail, so the set pulse lasts until out is well up
XMOP out_n out vmax vmax sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMON out_n out gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

XCw1 out 0 cparasitic c=3f
XCw2 out_n 0 cparasitic c=3f
XCw3 in_n 0 cparasitic c=2f
XCw4 a 0 cparasitic c=2f
.ends drv_lsu

* hv inverter of scalable width
.subckt drv_inv in out vdd gnd wn=1u wp=2u
XMP out in vdd vdd sg13_hv_pmos w={wp} l=0.4u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
XMN out in gnd gnd sg13_hv_nmos w={wn} l=0.45u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
.ends drv_inv

.subckt drv en_mi en_moi en_mgb en_mb en_mob en_md g_mi g_moi g_mgb g_mb g_mob g_md mi_on moi_on
+ mi_gate vmax voutc gnd

* up-shifters
XLMI en_mi en_mi_n s_mi s_mi_n vmax voutc gnd drv_lsu
XLMOI en_moi en_moi_n s_moi s_moi_n vmax voutc gnd drv_lsu
XLMGB en_mgb en_mgb_n s_mgb s_mgb_n vmax voutc gnd drv_lsu
XLMB en_mb en_mb_n s_mb s_mb_n vmax voutc gnd drv_lsu
XLMOB en_mob en_mob_n s_mob s_mob_n vmax voutc gnd drv_lsu
XLMD en_md en_md_n s_md s_md_n vmax voutc gnd drv_lsu

* MI: 2.5 pC of gate
XI1 s_mi_n mi_a vmax gnd drv_inv wn=2u wp=4u
XI2 mi_a mi_b vmax gnd drv_inv wn=6u wp=12u
XI3 mi_b g_mi vmax gnd drv_inv wn=16u wp=32u

* MOI, low is on: 4.5 pC
XI4 s_moi moi_a vmax gnd drv_inv wn=2u wp=4u
XI5 moi_a moi_b vmax gnd drv_inv wn=8u wp=16u
XI6 moi_b g_moi vmax gnd drv_inv wn=24u wp=48u

* switch gates sensed at their own device's threshold: a wide sensing device against a narrow
* one, of the same kind as the switch, so the trip follows the switch over the corners
* mgb_off: MGB gate below about an hv NMOS threshold
XSG1 g_mgb mgb_off vmax gnd drv_inv wn=6u wp=1u
* mb_on, mob_on: MB or MOB gate more than about an hv PMOS threshold below vmax; vmax is at
* least VBAT and vO, so each reads on for longer than its switch conducts
XSB1 g_mb mb_on vmax gnd drv_inv wn=1u wp=4u
XSB2 g_mob mob_on vmax gnd drv_inv wn=1u wp=4u

* MGB once MB and MOB are sensed off: NOR of s_mgb_n, mob_on and mb_on, 2.1 pC of gate;
* mb_on comes last in a buck packet, so its PMOS sits next to the output
XMGA1 mgb_p1 s_mgb_n vmax vmax sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMGA2 mgb_p2 mob_on mgb_p1 vmax sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMGA3 mgb_en mb_on mgb_p2 vmax sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMGA4 mgb_en s_mgb_n gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGA5 mgb_en mob_on gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGA6 mgb_en mb_on gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI8 mgb_en mgb_b vmax gnd drv_inv wn=4u wp=8u
XI9 mgb_b g_mgb vmax gnd drv_inv wn=16u wp=32u

* MB once MGB is sensed off: 3.4 pC
XMBA1 mb_n s_mb vmax vmax sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBA2 mb_n mgb_off vmax vmax sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBA3 mb_n s_mb mb_x gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBA4 mb_x mgb_off gnd gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XI10 mb_n mb_a vmax gnd drv_inv wn=6u wp=14u
* wide pull-up: MB lets go fast, so LXB falls less before MGB takes over
XI11 mb_a g_mb vmax gnd drv_inv wn=24u wp=64u

* MOB once MGB is sensed off: 11 pC for the back-to-back pair
XMOA1 mob_n s_mob vmax vmax sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOA2 mob_n mgb_off vmax vmax sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOA3 mob_n s_mob mob_x gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMOA4 mob_x mgb_off gnd gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XI13 mob_n mob_a vmax gnd drv_inv wn=8u wp=16u
XI14 mob_a g_mob vmax gnd drv_inv wn=48u wp=96u

* MD, a small gate
XI16 s_md_n g_md vmax gnd drv_inv wn=1u wp=2u

* MI gate sensed on VOUTC, trip pulled low by the wide NMOS
XSM1 g_mi mi_off voutc gnd drv_inv wn=4u wp=2u
* mi_on = en_mi or gate high, hv for 0.04 pA/um off; wide, so that mi_on leads the gate
* at VOUTC 0.8 V, ss 0 C
XSM2 en_mi en_mi_s voutc gnd drv_inv wn=4u wp=2u
XSM3 mi_on en_mi_s voutc voutc sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSM4 mi_on mi_off voutc voutc sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSM5 mi_on en_mi_s mi_x gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSM6 mi_x mi_off gnd gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* mi_gate = gate high alone, for the logic's pending turn-on; one small load
XSM7 mi_off mi_gate voutc gnd drv_inv wn=1u wp=2u

* MOI gate sensed on vmax, trip pushed high by the wide PMOS, then down to VOUTC
XSO1 g_moi moi_lo vmax gnd drv_inv wn=1u wp=4u
XSO2 moi_lo moi_off voutc gnd drv_inv wn=2u wp=2u
* moi_on = en_moi or gate low
XSO3 en_moi en_moi_s voutc gnd drv_inv wn=4u wp=2u
XSO4 moi_on en_moi_s voutc voutc sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSO5 moi_on moi_off voutc voutc sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSO6 moi_on en_moi_s moi_x gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSO7 moi_x moi_off gnd gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire loads
XCw1 mgb_en 0 cparasitic c=3f
XCw2 mb_n 0 cparasitic c=3f
XCw3 mob_n 0 cparasitic c=3f
XCw4 g_mi 0 cparasitic c=20f
XCw5 g_moi 0 cparasitic c=20f
XCw6 g_mgb 0 cparasitic c=20f
XCw7 g_mb 0 cparasitic c=20f
XCw8 g_mob 0 cparasitic c=30f
XCw9 g_md 0 cparasitic c=5f
XCw10 mgb_off 0 cparasitic c=3f
XCw18 mb_on 0 cparasitic c=3f
XCw19 mob_on 0 cparasitic c=3f
XCw11 mi_on 0 cparasitic c=5f
XCw12 moi_on 0 cparasitic c=5f
XCw13 mi_off 0 cparasitic c=2f
XCw14 moi_off 0 cparasitic c=2f
XCw20 mi_gate 0 cparasitic c=3f
XCw15 moi_lo 0 cparasitic c=2f
XCw16 en_mi_s 0 cparasitic c=1f
XCw17 en_moi_s 0 cparasitic c=1f
.ends drv
