* drv: level shifters and gate drivers

* up-shifter, VOUTC logic to vmax
.subckt drv_lsu in in_n out out_n vmax voutc gnd
* local inverse of in: lv, stacked to 8 pA at tt; an hv inverter's overlap let a fast input
* edge kick in_n 0.17 V over VOUTC (1.32 V gate to drain on XMN2 at VOUTC 1.15 V), and
* damping that with a capacitor made it 8 ns slow at VOUTC 0.8 V, ss 0 C
XMI1 in_n in ip voutc sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI2 ip in voutc voutc sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI3 in_n in in_x gnd sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMI4 in_x in gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
* 5 fF: the kick stays 0.05 V
XCK in_n gnd cap_cmim w=1.8u l=1.8u
* lv pull-downs, narrow: the off one leaks 7 pA under its cascode
XMN1 c1 in gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2 c2 in_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* hv cascodes, gate on VOUTC: hold the lv drains below VOUTC; 6u wins at VGS 0.8 V, ss 0 C
XMC1 out_n voutc c1 gnd sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMC2 out voutc c2 gnd sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* cross-coupled loads
XMP1 out_n out p1 vmax sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 out out_n p2 vmax sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* each load in series with a PMOS on its own side's input: VSG only vmax - VOUTC while
* that side pulls down, full vmax while it pulls up
XMS1 p1 in vmax vmax sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2 p2 in_n vmax vmax sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCw1 out 0 cparasitic c=3f
XCw2 out_n 0 cparasitic c=3f
XCw3 in_n 0 cparasitic c=2f
.ends drv_lsu

* hv inverter of scalable width
.subckt drv_inv in out vdd gnd wn=1u wp=2u
XMP out in vdd vdd sg13_hv_pmos w={wp} l=0.4u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
XMN out in gnd gnd sg13_hv_nmos w={wn} l=0.45u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
.ends drv_inv

.subckt drv en_mi en_moi en_mgb en_mb en_mob en_md g_mi g_moi g_mgb g_mb g_mob g_md mi_on moi_on vmax voutc gnd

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

* interlock delays on the sensed gates: 80 kOhm and 65 fF, RC 5 ns, spread by R and C alone;
* the gate stages trip near mid-swing, the delay keeps 4 ns of dead time at ff 70 C
XRD1 g_mb mb_d gnd rppd w=0.5u l=152u b=0
XCD1 mb_d gnd cap_cmim w=6.5u l=6.5u
XRD2 g_mob mob_d gnd rppd w=0.5u l=152u b=0
XCD2 mob_d gnd cap_cmim w=6.5u l=6.5u
XRD3 g_mgb mgb_d gnd rppd w=0.5u l=152u b=0
XCD3 mgb_d gnd cap_cmim w=6.5u l=6.5u

* MGB only once the MB and MOB gates are high (off)
XMGA1 mgb_n s_mgb vmax vmax sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGA2 mgb_n mb_d vmax vmax sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGA3 mgb_n mob_d vmax vmax sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGA4 mgb_n s_mgb mgb_x gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGA5 mgb_x mb_d mgb_y gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGA6 mgb_y mob_d gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XI7 mgb_n mgb_a vmax gnd drv_inv wn=2u wp=4u
XI8 mgb_a mgb_b vmax gnd drv_inv wn=6u wp=12u
XI9 mgb_b g_mgb vmax gnd drv_inv wn=16u wp=32u

* MGB gate sensed low; a strong NMOS keeps the trip low
XSG1 mgb_d mgb_off vmax gnd drv_inv wn=2u wp=1u

* MB only once the MGB gate is low (off): 3.4 pC
XMBA1 mb_n s_mb vmax vmax sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBA2 mb_n mgb_off vmax vmax sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBA3 mb_n s_mb mb_x gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBA4 mb_x mgb_off gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XI10 mb_n mb_a vmax gnd drv_inv wn=5u wp=10u
XI11 mb_a g_mb vmax gnd drv_inv wn=24u wp=48u

* MOB only once the MGB gate is low: 11 pC for the back-to-back pair
XMOA1 mob_n s_mob vmax vmax sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOA2 mob_n mgb_off vmax vmax sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOA3 mob_n s_mob mob_x gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOA4 mob_x mgb_off gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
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
XCw1 mgb_n 0 cparasitic c=3f
XCw2 mb_n 0 cparasitic c=3f
XCw3 mob_n 0 cparasitic c=3f
XCw4 g_mi 0 cparasitic c=20f
XCw5 g_moi 0 cparasitic c=20f
XCw6 g_mgb 0 cparasitic c=20f
XCw7 g_mb 0 cparasitic c=20f
XCw8 g_mob 0 cparasitic c=30f
XCw9 g_md 0 cparasitic c=5f
XCw10 mgb_off 0 cparasitic c=3f
XCw11 mi_on 0 cparasitic c=5f
XCw12 moi_on 0 cparasitic c=5f
XCw13 mi_off 0 cparasitic c=2f
XCw14 moi_off 0 cparasitic c=2f
XCw15 moi_lo 0 cparasitic c=2f
XCw16 en_mi_s 0 cparasitic c=1f
XCw17 en_moi_s 0 cparasitic c=1f
.ends drv
