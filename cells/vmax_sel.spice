* vmax_sel: maximum-supply selector with pass device
.subckt vmax_sel vbatc voutc vmax gnd

* cross-coupled pair
* each side conducts once its supply leads the other by a threshold; MA carries vmax with no load,
* MB takes over if VOUTC ever leads (power-up, transients), 20 um for the drivers' leakage then
XMA vmax voutc vbatc vmax sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB vmax vbatc voutc vmax sg13_hv_pmos w=20u l=0.4u ng=2 as=5.3p ad=5.3p ps=31.06u pd=31.06u

* pass device, gate pulled to ground while VBATC is the higher: VSG = vB even at vB 1.6 V, where the
* pair alone has 0.45-0.6 V; 200 um keeps the drop near 50 mV at ss 0 C under 25 uA and 8 pC at 1.2 MHz
XMP vmax gate vbatc vmax sg13_hv_pmos w=200u l=0.4u ng=20 as=39.5p ad=39.5p ps=217.9u pd=217.9u

* gate: a weak pull-down, and a pull-up from VOUTC that conducts only once VOUTC leads VBATC by a
* threshold and then opens the pass device; no static current while VBATC is the higher
XNG gate vmax gnd gnd sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPG gate vbatc voutc vmax sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* decoupling: 20 pF of hv NMOS gate (about 3.2 fF/um2 in inversion at vmax 1.6-2.0 V, source, drain
* and body on ground); the channel's RC stays below 1 ns. Not MIM: the kit's MIM carries a fixed
* 55 mOhm in series, and four of them on this node kept ngspice's Newton iteration from settling
XC1 gnd vmax gnd gnd sg13_hv_nmos w=160u l=10u ng=16 as=30.4p ad=27.2p ps=193.8u pd=174.4u
XC2 gnd vmax gnd gnd sg13_hv_nmos w=160u l=10u ng=16 as=30.4p ad=27.2p ps=193.8u pd=174.4u
XC3 gnd vmax gnd gnd sg13_hv_nmos w=160u l=10u ng=16 as=30.4p ad=27.2p ps=193.8u pd=174.4u
XC4 gnd vmax gnd gnd sg13_hv_nmos w=160u l=10u ng=16 as=30.4p ad=27.2p ps=193.8u pd=174.4u

* wire loads
XCw1 gate gnd cparasitic c=10f
.ends vmax_sel
