* ref_na: self-biased nanoamp current reference with start-up and bias_ok
.subckt ref_na vmax voutc gnd pd burst rearm bias_ok ib_co ib_ld ib_mpp ib_hold ib_ra

* ptat pair
* P1 (0.6 nA) and the P2 quad (1.2 nA) sit in deep weak inversion: vmax - x = n*UT*ln(4*I_A/I_B), about 25 mV
XP1 pbias pbias vmax vmax sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2_1 nb pbias x x sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ own well at x: no body effect
XP2_2 nb pbias x x sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2_3 nb pbias x x sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2_4 nb pbias x x sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* moderate-inversion pair: P3 in triode across the ptat voltage, P4 its diode on the same gate
* the current settles where P3 and P4 leave weak inversion, I ~ mu*Cox*UT^2: 1.2 nA for S3/S4 = 14/5
* W = 0.3 um gives the squares at the least gate area, which sets the start-up time
* P3 and P4 are one long channel each: segments of one gate in one well are the same channel, and
* a stack of separate devices left floating nodes that the start-up kick pulled 0.4 V below ground
XP3 x vgr vmax vmax sg13_hv_pmos w=0.3u l=50u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drawn straight: the kit allows no bent gate
XP4 vgr vgr vmax vmax sg13_hv_pmos w=0.3u l=140u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drawn straight

* core mirror
* 20 um2 each: 4.5 % sigma per device in weak inversion; the loop multiplies a ratio error by about 2
XNA_1 pbias nb na_1 gnd sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNA_2 na_1 nb gnd gnd sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ half of NB: the ptat pair sees I_A/I_B = 1/2
XNB nb nb gnd gnd sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNC_1 vgr nb gnd gnd sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* line decoupling
* pbias to vmax and nb to ground, so vmax dips and switched taps move VSG and VGS by a few mV only
XCpb vmax pbias cap_cmim w=4u l=4u
XCnb nb gnd cap_cmim w=4u l=4u

* ib_co: 1 nA, 1.8x P1
XPCO ib_co pbias vmax vmax sg13_hv_pmos w=1.8u l=2u as=0.612p ad=0.612p ps=4.28u pd=4.28u

* ib_mpp: 1 nA, 0.9x NB
XNMP ib_mpp nb gnd gnd sg13_hv_nmos w=1.8u l=10u as=0.612p ad=0.612p ps=4.28u pd=4.28u

* ib_ld taps
* idle: seven NB units in series give 0.15 nA (body effect of the stack included); burst adds eight NB units (9 nA), switched at the source
XNLI_1 pld nb nli_1 gnd sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNLI_2 nli_1 nb nli_2 gnd sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNLI_3 nli_2 nb nli_3 gnd sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNLI_4 nli_3 nb nli_4 gnd sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNLI_5 nli_4 nb nli_5 gnd sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNLI_6 nli_5 nb nli_6 gnd sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNLI_7 nli_6 nb gnd gnd sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNLB pld nb ldsw gnd sg13_hv_nmos w=16u l=10u ng=8 as=3.34p ad=3.34p ps=21.34u pd=21.34u  $ 8 NB units
XNLS ldsw burst_l gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ source switch
* ib_ld mirror: x32, 5 nA idle and 250 nA in burst; short L keeps pld near 40 fF for a 1 us step
* W 0.6 um at least: at 0.3 um the inverse narrow-width effect doubles the diode's current
XPLD pld pld vmax vmax sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPLO ib_ld pld vmax vmax sg13_hv_pmos w=19.2u l=0.4u ng=8 as=4.008p ad=4.008p ps=24.94u pd=24.94u
XPLR pld enh vmax vmax sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ parks pld at vmax in power-down
* burstb_l steps pld by most of its 140 mV swing, so the 9 nA taps only finish the move
XCff pld burstb_l cap_cmim w=1.6u l=1.6u

* ib_hold: 3.2x P1 (2 nA) switched by burst, diode x1, output x10
XPHT_1 nhd pbias hsw vmax sg13_hv_pmos w=0.8u l=2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XPHT_2 nhd pbias hsw vmax sg13_hv_pmos w=0.8u l=2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XPHT_3 nhd pbias hsw vmax sg13_hv_pmos w=0.8u l=2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XPHT_4 nhd pbias hsw vmax sg13_hv_pmos w=0.8u l=2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XPHS hsw burstb_h vmax vmax sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ source switch, on while burst = 1
XNHD nhd nhd gnd gnd sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNHO ib_hold nhd gnd gnd sg13_hv_nmos w=10u l=2u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u  $ x10
XNHR nhd burstb_l gnd gnd sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ holds nhd at ground while burst = 0: no current at all
XNHP nhd pd_l gnd gnd sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ib_ra: the same 20 nA branch, switched by rearm, times the re-arm wait after each harvest packet
XPRAT_1 nrd pbias rsw vmax sg13_hv_pmos w=0.8u l=2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XPRAT_2 nrd pbias rsw vmax sg13_hv_pmos w=0.8u l=2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XPRAT_3 nrd pbias rsw vmax sg13_hv_pmos w=0.8u l=2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XPRAT_4 nrd pbias rsw vmax sg13_hv_pmos w=0.8u l=2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XPRAS rsw rearmb_h vmax vmax sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ source switch, on while rearm = 1
XNRAD nrd nrd gnd gnd sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNRAO ib_ra nrd gnd gnd sg13_hv_nmos w=10u l=2u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u  $ x10
XNRAR nrd rearmb_l gnd gnd sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNRAP nrd pd_l gnd gnd sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* start-up
* sn is precharged in power-down; at release NKa and NKb pull pbias and vgr down, limited by NSLa
* and NSLb, until NSN sees current in nb and discharges sn
* the limiters' gates are on enh at vmax: on a VOUTC-level gate the kick fell with VOUTC, and at
* 0.8 V, ss 0 C it took 20-72 us to start the core and 590 us to raise bias_ok
* PSL leaks sn up (pA), so a core stuck at zero current eventually restarts without power-down
XPSP sn enh vmax vmax sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPSL sn vmax vmax vmax sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNSN sn nb gnd gnd sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 5x the density of NB: trips well below the bias
XNKa pbias sn ka gnd sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNSLa ka enh gnd gnd sg13_hv_nmos w=0.3u l=80u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drawn straight; a few hundred nA at most
XNKb vgr sn kb gnd sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNSLb kb enh gnd gnd sg13_hv_nmos w=0.3u l=80u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drawn straight

* power-down clamps
XPPB pbias enh vmax vmax sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPPG vgr enh vmax vmax sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNPN nb pd_l gnd gnd sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPPX x enh vmax vmax sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bias_ok integrator
* one P1 unit (0.6 nA) charges cok, 430 fF, from the end of the kick: bias_ok about 160 us later; cleared by pd and sn
XPOK ramp pbias vmax vmax sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCok ramp gnd cap_cmim w=17u l=17u
XNRP ramp pd_l gnd gnd sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNRS ramp sn gnd gnd sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* current comparison: NCM, an NB copy, outruns PCM (a small fraction of P1) once ramp nears NB's gate voltage
XPCM cmp pbias vmax vmax sg13_hv_pmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ under 0.1 nA, the only static load of the detector
XNCM cmp ramp gnd gnd sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPCR cmp enh vmax vmax sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ cmp high in power-down
* down-shift to VOUTC: nor(cmp, pd) and two inverters for a clean edge
XPOA ok1 cmp voutc voutc sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPOB okb pd_l ok1 voutc sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNOA okb cmp gnd gnd sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNOB okb pd_l gnd gnd sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPOC okn okb voutc voutc sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNOC okn okb gnd gnd sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPOD bias_ok okn voutc voutc sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNOD bias_ok okn gnd gnd sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* input buffers on VOUTC
* pd and burst each drive one small inverter, about 2 fF
XPIpd1 pdb_l pd voutc voutc sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNIpd1 pdb_l pd gnd gnd sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPIpd2 pd_l pdb_l voutc voutc sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNIpd2 pd_l pdb_l gnd gnd sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPIburst1 burstb_l burst voutc voutc sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNIburst1 burstb_l burst gnd gnd sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPIburst2 burst_l burstb_l voutc voutc sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNIburst2 burst_l burstb_l gnd gnd sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPIrearm1 rearmb_l rearm voutc voutc sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNIrearm1 rearmb_l rearm gnd gnd sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPIrearm2 rearm_l rearmb_l voutc voutc sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNIrearm2 rearm_l rearmb_l gnd gnd sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* level shifters to vmax
* weak cross-coupled PMOS (L 2 um) against wide NMOS driven from VOUTC; no static current
XPLSa pdh enh vmax vmax sg13_hv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPLSb enh pdh vmax vmax sg13_hv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNLSa pdh pdb_l gnd gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNLSb enh pd_l gnd gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPLSc bursth burstb_h vmax vmax sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPLSd burstb_h bursth vmax vmax sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNLSc bursth burstb_l gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNLSd burstb_h burst_l gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPLSe rearmh rearmb_h vmax vmax sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPLSf rearmb_h rearmh vmax vmax sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNLSe rearmh rearmb_l gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNLSf rearmb_h rearm_l gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends ref_na
