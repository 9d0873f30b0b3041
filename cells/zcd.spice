* zcd: zero-current detector across MI or MGB

* common-gate current comparator: out goes high while vp - vn exceeds the trip
* (current still flowing from vp to vn)
.subckt zcd_fe vp vn out en voutc gnd
* supply header: the 40 um lv pair leaks 10 nA/um at ff 70 C, so the front end is unpowered while off
XMH vsw en_n voutc voutc sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* bias: about 1 uA through rhigh while enabled; its spread only moves the speed
XMPD vbp vbp vsw vsw sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRB vbp rb gnd rhigh w=0.5u l=200u b=0
XMEN rb en gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOFF vbp en vsw vsw sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* gate bias: lv diode behind an hv protector whose gate is on en (VOUTC while enabled); vn reaches VBAT
* on LXB, and each protector's source then stops below VOUTC. Disabled, the protectors cut the front
* end off vp and vn: with their gates on VOUTC, VIN reached the clamped lv diode XM1 and leaked through
* it, 13 nA at tt and 290 nA at ff 70 C, more than the source gives (zcd-vin-leakage.md)
XMB1 g vbp vsw vsw sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1 g g s1 gnd sg13_lv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMP1 s1 en vp gnd sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* pair on vp and vn, drains on equal PMOS diodes so that DIBL cancels at the trip; the wider
* reference side, 1.04 to 1, adds 1.4 mV to the mirrors' own 2 mV: near 0.5 mA across MI or MGB,
* less the 40 ns that the output takes on a drain's ramp
XM0 d0 g s0 gnd sg13_lv_nmos w=41.6u l=0.5u ng=4 as=11.02p ad=7.90p ps=64.52u pd=43.12u
XMP0 s0 en vp gnd sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XM2 d2 g s2 gnd sg13_lv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMP2 s2 en vn gnd sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XM3 d0 d0 vsw vsw sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 d2 d2 vsw vsw sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sensed current onto the output node against a copy of the reference side's, equal unit devices
XM5 out d2 vsw vsw sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM7 nb d0 vsw vsw sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM9 nb nb gnd gnd sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6 out nb gnd gnd sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output and gate bias held low while disabled: a floating g turns the pair on at ff 70 C
XMCL out en_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCG g en_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* the protectors' sources too: off on both sides they floated, and the power-down operating point of
* the whole circuit no longer converged at ss_cold; 0.3 um, each pair side alike
XMC0 s0 en_n gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC1 s1 en_n gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC2 s2 en_n gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI1 en_n en voutc voutc sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI2 en_n en gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

XCw1 g 0 cparasitic c=5f
XCw5 s2 0 cparasitic c=3f
XCw2 d2 0 cparasitic c=3f
XCw6 d0 0 cparasitic c=3f
XCw3 out 0 cparasitic c=3f
XCw4 vbp 0 cparasitic c=5f
.ends zcd_fe

.subckt zcd en sel vin lxa lxb out voutc gnd
* enables: harvest front end across MI, buck front end across MGB
XMS1 sel_n sel voutc voutc sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS2 sel_n sel gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XAH en_h_n en sel_n voutc gnd sg13g2_nand2_1
XAB en_b_n en sel voutc gnd sg13g2_nand2_1
XIH en_h en_h_n voutc gnd sg13g2_inv_1
XIB en_b en_b_n voutc gnd sg13g2_inv_1

XFEH vin lxa x_h en_h voutc gnd zcd_fe
XFEB gnd lxb x_b en_b voutc gnd zcd_fe

* out high (no current) unless the enabled front end still sees current
XOUT out x_h x_b voutc gnd sg13g2_nor2_1
.ends zcd
