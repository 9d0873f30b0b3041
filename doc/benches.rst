Benches and their CPU time
==========================

Every whole-circuit bench runs the regulator with its three drawn blocks (hcmp_n, hcmp_p, ref_na) as
extracted netlists and every other block in transistors from its schematic, the logic as synthesised
sg13g2 cells, one ngspice thread a run. The circuit has about 930 MOS and 4,700 unknowns, most of
them the internal nodes of the kit's PSP models, and a time point costs 25 to 30 ms of CPU.

How a bench is built
--------------------

A step longer than about 1 us across an edge that the logic reacts to ends the run with 'timestep too
small' (doc/failures/slcr-long-step-at-edges.md), so the benches keep steps of at most 1 us (static,
idle), 500 ns (wake) or 100 ns (load_step) while the circuit is quiet. A harvest or buck packet costs
about 1,900 time points whatever the step limit, most of them in the 6 to 8 ns after each of its
three edges, where dozens of small nodes switch one after another (tes prints points_per_packet,
load_step burst_points_per_us). The cost of a run is therefore its packets and its quiet
microseconds, and each bench starts at the phase that makes its figure and stops once the figure is
decided:

.. list-table::
   :header-rows: 1
   :widths: 12 55 33

   * - bench
     - what it runs
     - how it is cut short
   * - load_step
     - PD release, then 20 nA to 1 mA at 300 us (bias_ok is up by 250 us at every corner), held 35 us
       (five or six load-dump cycles), back to 20 nA, and 110 us more so that the assist hold ends
     - the steps are breakpoints of the load's own source; the run is never paused
   * - static
     - CP_O's rising trip of the run's own sample from two ramps of vO (50 and 12.5 mV/ms) and the
       straight line through them; vO placed 1.5 mV under that trip and vIN brought up until CP_MPP
       fires, so the packet lands in CO (vo_max); then vO pulled down at 200 and 20 mV/ms until CP_LD
       trips, and the assist run until CP_LD is high again (vo_min, and vo_max after the burst)
     - bench currents, switched off before the regulator acts alone, place each phase
       (``stop when``, ``alter``, ``resume``); the run ends 5 us after the assist's last packet
   * - tes
     - one harvest packet from vIN 2 mV over VMPP, right after bias_ok
     - ends 20 us after the re-arm wait starts
   * - idle
     - CIN at vS: the packets that bring vIN below VMPP, then two packets at VMPP with CIN recharged
       by a bench current at 50 mV/ms to 2 mV under VMPP and by the source alone from there; PD at
       8.5 ms
     - the harvested power and the controller current over a whole cycle come from the last packet
       and CIN's recharge through the source (below)
   * - wake
     - power-on with PD high and vO at vo0, CIN at vS; PD released at 20 us, then until bias_ok and
       100 us more, and on until any assist burst has ended
     - stops 20 us after the burst ends (or 100 us after bias_ok when there is none); a wake still
       outside the window then is measured as the run's length
   * - ref_start
     - ref_na and vmax_sel alone: a battery ramp, then PD release
     - 1 ms after release

Two figures are computed rather than simulated to the end of a cycle, because one maximum-power cycle
lasts 27 to 32 ms. p_teg_pct (static, idle) is the source's power averaged over the simulated packet
and CIN's recharge from the packet's lowest vIN back to the level at which it fired, through the
1 MOhm source against the VIN pin current measured after the packet (measure.recharge). i_ctl_na
(idle) is the supply charge measured over the last packet and its re-arm wait, plus the current
measured over the 2 ms after it for the rest of that computed cycle (measure.cycle_current).

Two runs of the static bench bound vO rather than follow one limit cycle: at vS 0.5 V the source
carries the load and vO never falls to CP_LD's trip, so the second phase gives a lower vO than the
cycle does. The bench ramps that bring vO onto CP_LD's trip (20 mV/ms, about a 5 uA load) and vIN onto
CP_MPP's (200 mV/ms) add their own overshoot during the comparators' delay; both make vo_min lower
and the packet larger, on the safe side.

Each deck checks after every pause that its stop condition was met, and ends otherwise: ngspice
starts the analysis again from the beginning when a run that failed is resumed.

CPU of a whole signoff run
--------------------------

From the decks' own ``cpu_s`` in ``signoff run -j 5 signoff/slcr.toml`` of de1e278, whose circuits and
whole-circuit decks are those of this commit, on this machine while other runs shared its 8 cores (the
model bench from its own runs at each corner, later); a run that stops with 'timestep too small'
prints none. Under that load two static runs and the load step at ff_hot reached their time limits.
The next CI run, on 365a97d with the machine to itself, printed less CPU for the same runs: static
242 to 318 s, load_step 743 (tt) and 752 s (ff_hot), the wake from vo0 0.8 V 424 to 691 s, idle 476 s,
tes 87 to 178 s, the model bench 127 to 303 s a run; 210 CPU-minutes for the runs that printed it,
39 minutes of wall time for the rows. Three static samples there start from ngspice's transient
operating point in a wrong state and are void (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 14 14 16 56

   * - bench
     - runs
     - CPU a run (s)
     - notes
   * - load_step
     - 3
     - 918 (tt); ss_cold stopped after 669
     - 641 time points a microsecond in the burst at tt; ff_hot took 1,007 s in the CI run of 47e35ae
   * - static
     - 30
     - 327 to 608 where they ended
     - the mismatch samples cost more than the nominal runs (450 to 608 s against 327 to 451 s)
   * - wake
     - 10
     - 106 to 276 from vo0 1.0 V; 419 to 807 from vo0 0.8 V
     - from vo0 0.8 V the assist's burst of about eight buck packets is most of it
   * - idle
     - 1
     - 681
     - two packets at VMPP, 8.5 ms in all
   * - tes
     - 3, and 6 for the two planted faults that it catches
     - 157 to 333
     - about 1,900 points in the packet
   * - model
     - 6 (each corner at its own vS, and at vS 0.5 V for the efficiency)
     - 120 to 284
     - the transistor load step's window is most of it; the block decks 2 minutes
   * - ref_start
     - 12
     - a few seconds each
     - ref_na and vmax_sel alone
   * - logic, flow
     - 1 each
     - 7; 65
     - Icarus twice (RTL and netlist) and the reset test; the kit's OpenROAD flow at two corners

The whole-circuit runs take about 260 to 300 CPU-minutes in all, against CI's 240, and more than 30
minutes of wall time on 8 cores: the overrun stays on signoff/pending (ci_budget), with the attempts to cut
it in doc/failures/slcr-ci-budget.md.
