* slcr: charging regulator, top level
.include ../build/rtl/ctl.spice
.subckt slcr VIN LXA LXB VOUT VBAT VOUTC VBATC GND PD VREFO VREFLD VMPP

* supply and bias
XSEL VBATC VOUTC vmax GND vmax_sel
XREF vmax VOUTC GND PD burst ra_start bias_ok ib_co ib_ld ib_mpp ib_hold ib_ra ref_na

* comparators: CP_O and CP_LD read vO at VOUTC, CP_MPP reads CIN at VIN
XCPO VOUTC VREFO co ib_co vmax VOUTC GND PD hcmp_n
XCPLD VOUTC VREFLD cld ib_ld vmax VOUTC GND PD hcmp_n
XCPMPP VIN VMPP cmpp ib_mpp VOUTC GND PD hcmp_p

* delays: tES, tEB, assist hold, and the re-arm wait; the re-arm's 4.3 pF MIM gives 2.5 times the hold,
* so that it outlasts CP_MPP's fall after a packet (up to 63 us at ss_cold, vS 0.15 V)
XES es_start es_done VOUTC GND dly_es
XRA ra_start ra_done ib_ra VOUTC GND dly_hold side=53.3u
XEB eb_start eb_done VBATC VOUTC GND dly_eb
XHOLD hold_run hold_done ib_hold VOUTC GND dly_hold

* zero-current detector across MI or MGB
XZCD zcd_en zcd_sel VIN LXA LXB zc VOUTC GND zcd

* switching logic
XCTL PD bias_ok co cld cmpp es_done ra_done eb_done hold_done zc mi_on moi_on mi_gate
+ en_mi en_moi en_mgb en_mb en_mob en_md es_start ra_start eb_start hold_run zcd_en zcd_sel burst
+ VOUTC GND ctl

* drivers and power stage
XDRV en_mi en_moi en_mgb en_mb en_mob en_md g_mi g_moi g_mgb g_mb g_mob g_md mi_on moi_on
+ mi_gate vmax VOUTC GND drv
XPWR VIN LXA LXB VOUT VBAT g_mi g_moi g_mgb g_mb g_mob g_md vmax GND pwr

* wire loads between blocks
XCw1 co GND cparasitic c=5f
XCw2 cld GND cparasitic c=5f
XCw3 cmpp GND cparasitic c=5f
XCw4 zc GND cparasitic c=5f
XCw5 bias_ok GND cparasitic c=5f
XCw6 ib_co GND cparasitic c=10f
XCw7 ib_ld GND cparasitic c=10f
XCw8 ib_mpp GND cparasitic c=10f
XCw9 ib_hold GND cparasitic c=10f
XCw11 ib_ra GND cparasitic c=10f
XCw10 burst GND cparasitic c=5f
.ends slcr
