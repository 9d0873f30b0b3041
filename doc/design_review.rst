Design review of the plan
=========================

Reviewers who had no part in the plan read the specification, the locked limits and the plan, and
worked concrete cases through it by hand; nothing was simulated in the review itself. Eleven findings
(R1-R11) came from a first round and two more (M1, M2) from a second one. A review of the first
cut, which ran block benches and small decks built from its cells, found four more (F1-F4). The table
gives each failing case, its severity, the fix that the design carries or the reason for none, and
the test or run that covers it. A covering run named as "pending" is listed in ``signoff/pending``
until it exists.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - 1 mA held after the rising step: assist mode falling back to idle bias at every CP_LD high
       lets each later load-dump cycle dip to 0.937 V, so tR+ never ends.
     - breaks tr_rise
     - Assist mode holds until CP_LD has stayed high for t_hold (dly_hold, 35-66 us over the
       corners on the block bench, restarted by every CP_LD low); CP_LD keeps its burst bias
       throughout. done stays high until run has fallen and the ramp is discharged
       (doc/failures/dly_hold-runt-done.md).
     - load_step holds 1 mA for 35 us and runs on until the hold ends; the logic bench (make
       logic): CP_LD high for 5 and 45 us gives no MI or MOI toggle, 60 us ends assist, and the
       hold's end swept against a CP_LD fall, 0 misses.
   * - R2
     - ss_cold, vB 1.6 V: the cross-coupled selector alone cannot carry the drivers' current, and
       vmax sags to vO.
     - breaks tr_rise, undershoot, wake
     - vmax_sel's pair only decides; a 200 um pass PMOS with its gate at ground carries vmax, with
       20 pF of hv NMOS gate capacitance.
     - blk_vmax_sel: 52 mV drop at ss_cold under 25 uA plus 8 pC at 1.2 MHz; load_step prints
       vmax_margin_v.
   * - R3
     - ss_cold, light load: a slow burst loop adds a whole packet after vO crosses the upper trip,
       and vO stays above 1.05 V for tens of ms.
     - breaks wake and the 1.05 V window
     - CP_LD's rising trip at 0.990 V; clamps on hcmp_n's latch nodes (off node about 0.1 V from its
       diode level instead of 0.6 V) and an input pair in weak inversion at the burst bias: the burst
       delay on a 9.1 mV/us ramp is 332-492 ns (tt, ss_cold, ff_hot, extracted), against 0.9-1.1 us
       before.
     - blk_hcmp_n tp_burst_ns; load_step prints t_high_after_fall_us (0 at tt and ff_hot); wake.
   * - R4
     - CP_MPP and CP_LD edges within gate delays, or a harvest packet in flight when CP_LD falls:
       L energized from VOUT through MOI and MGB.
     - breaks undershoot, tr_rise
     - A mutex of two cross-coupled sg13g2 NAND cells grants a packet or assist, never both;
       CP_LD low ends an energize at once and drains it to VOUT; MGB's harvest enable needs MI
       sensed on and MOI sensed off after the drivers.
     - The logic bench (make logic, on the RTL and its synthesised netlist): CP_LD's fall swept
       +-10 ns in 50 ps steps against CP_MPP's rise, with CP_O high and low, 0 misses. The same
       bench found MI pulsed on behind MOI's back when the logic starts with CP_LD low
       (doc/failures/logic-mi-pulse-at-start.md, mended).
   * - R5
     - ff_hot, vB 2.0 V: an lv delay cell on VBAT's path and a zcd input on LXB see more than their
       rating.
     - breaks the function
     - dly_eb's VBATC path is hv only; zcd's inputs reach lv devices only through hv protectors
       whose gates are on the front end's enable (VOUTC while enabled; off while disabled, so VIN
       no longer leaks into it, doc/failures/zcd-vin-leakage.md).
     - blk_dly_eb prints lv_peak_v (1.07-1.15 V); blk_drv prints lv_peak_v (at most 1.20 V); every
       whole-circuit bench saves the hv/lv boundary nodes and the lv rail and prints lv_peak_v,
       and its measure fails a run whose peak passes 1.32 V (benches/measure.py, LV_BOUNDARY).
   * - R6
     - ss_cold, vB 1.6 V: the zcd-to-switch chain runs 30-60 ns, so each buck packet would start
       with reverse current.
     - breaks tr_rise, undershoot at ss_cold
     - zcd trips with the drain current still flowing (3.6-4.5 mV across the switch on a slow
       ramp); the next buck energize starts from the zcd edge in the logic, 10-17 ns through drv.
     - tes prints the drain end (0.39 mA left at tt); blk_zcd; blk_drv prints turn_ns.
   * - R7
     - LX rings with L after every drain, injects substrate current and costs 10^4-10^5 time points
       a packet.
     - breaks CI's time limit
     - MD: a transmission gate and 2.7 kOhm of rppd across L, on whenever no packet is in flight,
       power-down included.
     - tes prints lx_ring_mv and lxb_min_v; every bench prints cpu_s.
   * - R8
     - ff_hot: a too-small ipk_B and a slow first CP_LD trip give tR+ of 20-74 us.
     - breaks tr_rise at ff_hot
     - dly_eb times (vB - vO) x tEB = 0.45 V us (0.34-0.59 V us over the corners); CP_LD has a
       source-coupled dv/dt boost on its tail; its first trip is 2.5-2.7 us at every corner.
     - blk_hcmp_n tp_ld_us; blk_dly_eb vt_product_vus; load_step at every corner.
   * - R9
     - A delay timed by the reference over rhigh spans 3x over the corners.
     - breaks tes
     - dly_es is R*C on rppd and MIM, tripping at a fixed fraction of VOUTC: 1.80-2.64 us.
     - tes at every corner; blk_dly_es.
   * - R10
     - ss_cold, vS 0.5 V, mismatch: vO droops to 10 mV above CP_LD's trip before the next packet,
       and an idle assist burst fires.
     - degrades margin
     - CP_O's hysteresis is 20 mV (trips 0.995 and 1.015 V).
     - static prints vo_above_ld_mv and assist_entries; vo_low_mismatch.
   * - R11
     - CI: 30 static runs at up to 320 ms each overrun the time limit.
     - degrades CI margin
     - Each bench starts at the phase that makes its figure and stops once it is decided; static
       places its two phases with bench currents and computes the harvested power over one cycle
       from its packet (doc/benches.rst). A static run now takes 6 to 8 CPU-minutes, not over an
       hour, but the whole signoff run still needs about 330 CPU-minutes against 240
       (signoff/pending).
     - CI log; doc/benches.rst.
   * - M1
     - tt, vS 0.5 V, after a long power-down: CIN has charged to vS, so the first harvest packet is
       three times the energy and lifts vO by 57 mV, above 1.05 V for 50 ms.
     - breaks wake
     - Harvest packets drain to VBAT until CP_MPP has been seen low with no packet in flight, after
       power-down and after every assist burst.
     - wake starts with CIN at vS and prints vo_peak_v; the project's row wake_charged_cin runs it
       at vS 0.5 V at every corner; the logic bench's M1 cases (after power-down and after an
       assist burst), 0 misses.
   * - M2
     - An edge-triggered CP_MPP stops harvesting for good when one packet leaves vIN above VMPP; a
       level trigger fires several packets per crossing while CP_MPP is still high.
     - breaks the main function
     - Level-sensitive trigger with a re-arm wait after every packet longer than CP_MPP's falling
       response: the re-arm's dly_hold has a 4.3 pF ramp, 2.5 times the hold's, 87-165 us over the
       corners, against CP_MPP's fall of 14-63 us (blk_hcmp_p, extracted).
     - idle starts with CIN at vS and needs harvesting to resume at VMPP (mpp_packets); the
       project's row mpp_resume; static prints the packet's lift of vO (one packet, not two).
   * - F1
     - drv's up-shifter at ss, 0 C, vmax 2.0 V, VOUTC 0.80 V: the series PMOS of the pulling side
       outdrives the hv cascode and the output never flips, so a wake from 0.8 V never turns on a
       switch.
     - breaks wake at the slow-cold crossing
     - A mirror-set shifter: the hv pull-down's current is mirrored onto the output, an 8 um hv NMOS
       pulls it down against a weak keeper, and neither state draws current.
     - blk_drv prints lsu_delay_ns with its own 2.0 V vmax and 0.8 V VOUTC: 1.75 / 3.77 / 1.05 ns
       (tt / ss_cold / ff_hot, schematic); wake at ss_cold.
   * - F2
     - dly_eb at VOUTC 0.8 V, ss 0 C: the hv switch passes 1.1 of the 2.7-4 uA timing current,
       so tEB stretches to 4.9 us and ipk to 12 mA.
     - costs margin at ss_cold
     - The battery switch moved to the VBATC end with battery-level drive, an lv replica pair and a
       wide-swing cascode mirror.
     - blk_dly_eb prints (vB - vO) tEB and ipk at VOUTC 0.8 and 1.0 V for vB 1.6, 1.8 and 2.0 V:
       ipk 3.33-6.05 mA over the three corners (schematic).
   * - F3
     - ref_na at ss_cold, VOUTC 0.8 V: the start-up kick, gated at the VOUTC level, starts the core
       in 20-72 us and bias_ok comes at 593 us.
     - costs margin on wake
     - The kick limiters take their gates from the vmax-level enable, and the power-down shifter
       got wider pull-downs.
     - The project's row ref_start_voutc_low (ref_start at VOUTC 0.8 V, every corner);
       blk_ref_na prints bias_ok_us (the drawn block's row ref_na_start).
   * - F4
     - Each packet: LXB rises 0.69 V above vmax for 6.8 ns at the MGB-to-MOB handover and falls to
       -0.37 V at the MB-to-MGB handover, so a body diode carries the packet's current through the
       dead time.
     - latent: substrate current, noise on vmax
     - The interlocks read the other switch's gate at its own threshold instead of through a 5 ns
       RC, and the damper across L is 1.2 kOhm. The drains still end with 0.25-0.87 mA left
       (signoff/pending); the edges did not get cheaper to simulate (about 1,900 time points a
       packet).
     - tes prints the excursions of LXA and LXB past their rails and the time spent more than
       0.3 V past them: 0 ns at tt, ss_cold and ff_hot (signoff run); load_step prints
       burst_points_per_us.
