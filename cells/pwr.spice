* pwr: power switches and LX damper
.subckt pwr vin lxa lxb vout vbat g_mi g_moi g_mgb g_mb g_mob g_md vmax gnd

* MI, harvest input: 4.9 Ohm at VGS 1.5 V (3.4 kOhm um), 70 fingers of 10 um
XMI lxa g_mi vin gnd sg13_hv_nmos w=700u l=0.45u ng=70 as=136.0p ad=133.0p ps=747.2u pd=726.6u

* MOI, assist return to vO: 15 Ohm at VSG 1.0 V (24 kOhm um, 32 at ss 0 C)
* well on vout, not vmax: lxa never rises above vO, and a well on vmax would quadruple its resistance
XMOI lxa g_moi vout vout sg13_hv_pmos w=1600u l=0.4u ng=160 as=307.0p ad=304.0p ps=1681.4u pd=1660.8u

* MGB, ground switch: 4 Ohm at VGS 1.8 V (2.4 kOhm um), 2.1 pC of gate
XMGB lxb g_mgb gnd gnd sg13_hv_nmos w=600u l=0.45u ng=60 as=117.0p ad=114.0p ps=643.4u pd=622.8u

* MB, battery switch: 8 Ohm at VSG 1.8 V (9.4 kOhm um), 3.4 pC of gate
XMB lxb g_mb vbat vmax sg13_hv_pmos w=1200u l=0.4u ng=120 as=231.0p ad=228.0p ps=1266.2u pd=1245.6u

* MOB, harvest drain to vO: back to back with the wells on the shared source, so that
* lxb can rise to VBAT while vO stays at 1 V and neither device carries body effect when on
* 2 x 12 Ohm at VSG 1.0 V
XMOB1 lxb g_mob mob_mid mob_mid sg13_hv_pmos w=2000u l=0.4u ng=200 as=383.0p ad=380.0p ps=2096.6u pd=2076.0u
XMOB2 vout g_mob mob_mid mob_mid sg13_hv_pmos w=2000u l=0.4u ng=200 as=383.0p ad=380.0p ps=2096.6u pd=2076.0u

* MD, damper across L: 1.2 kOhm rppd plus a transmission gate. A drain cut with up to 1 mA left
* then holds both LX nodes within 0.3 V of their rails, and at 0.3 sqrt(L/C) LX settles without
* ringing. The PMOS half conducts where the LX nodes float up near vmax, out of the NMOS half's reach.
XMD lxb g_md md_mid gnd sg13_hv_nmos w=8u l=0.45u as=2.7p ad=2.7p ps=16.7u pd=16.7u
XMDP lxb g_md_n md_mid vmax sg13_hv_pmos w=16u l=0.4u as=5.4p ad=5.4p ps=32.7u pd=32.7u
XRMD md_mid lxa gnd rppd w=1u l=4.5u b=0
XMDI1 g_md_n g_md vmax vmax sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDI2 g_md_n g_md gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads of the wide power nets
XCw1 lxa 0 cparasitic c=200f
XCw2 lxb 0 cparasitic c=300f
XCw3 mob_mid 0 cparasitic c=100f
XCw4 md_mid 0 cparasitic c=5f
XCw5 g_md_n 0 cparasitic c=3f
.ends pwr
