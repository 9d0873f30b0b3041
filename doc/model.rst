Real-number model
=================

The model (``model/slcr_model.sv``) is the regulator's three loops in SystemVerilog with real-valued
nodes, after Chang and Rincón-Mora, "Fast Energy-Harvesting TEG-Supplied Charging Regulator
Microsystem", Sections II and III. It runs in Icarus Verilog 13 and takes every delay, trip point and
loss from block simulations of the transistor cells at the same corner, so that you can follow
transmissions, light load dumps and the battery's charge for milliseconds to minutes, which whole-circuit
transistor runs cannot.

Nodes and loops
---------------

The source charges CIN through its 1 MOhm, CO carries the radio load and the controller's own current
from VOUTC, and CB sits behind the battery's 1 Ohm (or alone, for the charging record). Between steps
each node follows its own equation exactly, with the currents held:

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - node
     - equation
   * - vIN
     - CIN dvIN/dt = (vS - vIN) / RS - i_draw
   * - vO
     - CO dvO/dt = i_into_vO - i_load - I_CTL_VO
   * - vB
     - CB dvB/dt = i_into_vB - I_CTL_VB + (vbat - vB) / R_BAT

CP_O, CP_LD and CP_MPP are hysteretic comparators: an output rises a delay after its input passes the
rising trip and falls a delay after it passes the falling trip. CP_LD has a second set of trips and
delays at burst bias. The switching logic is ctl's own RTL, run unchanged inside ``ctl_env`` with its
timers (tES, tEB, the assist hold, the re-arm wait) and the drivers as delays.

The power stage is an averaged current source for each phase of a packet, as the paper's loop models
(its Figs. 7, 9 and 11) have it. At the start of a phase the loop that the switches close is planned
from L di/dt = v - R i, with L 100 uH, its 5 Ohm and the on-resistances of the switches in the loop,
stepped every 5 ns with the capacitors that the phase connects moving under it. The nodes then see the
plan's average current while the phase lasts, and the plan's exact charge where the phase ends. A drain
is planned to the zero-current trip and the delays that follow it. The damper takes whatever current
is left when the drain ends.

Parameters from block runs
--------------------------

``model/run.py`` runs four block decks through the run's own models and cells (``$SIGNOFF_HEADER``,
``$SIGNOFF_NETLIST``), writes the parameters into ``params.svh`` in the run's folder and compiles the
model against them:

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - deck
     - what it gives the model
   * - blk_loops
     - ref_na, vmax_sel, CP_O, CP_LD, CP_MPP and both dly_hold as slcr wires them: the time from
       power-down release to bias_ok, the controller's idle current, the delays of CP_O and idle CP_LD
       on 9.1 mV/us ramps (the 1 mA load dump), CP_LD's trips and delays at burst bias (9.1 and
       1.5 mV/us ramps), CP_MPP's fall after a packet, the hold and re-arm times
   * - blk_trips
     - the same blocks on slow ramps (8 mV/ms on vO, 5 mV/ms on vIN): the static trips of CP_O, CP_LD
       and CP_MPP
   * - blk_timers
     - dly_es and dly_eb started from sg13g2 cells: tES at VOUTC 1.0 V, tEB at VOUTC 0.97 V (CP_LD's
       trip) with the battery at vdd, their idle current
   * - blk_switches
     - drv driving pwr with a bench current in place of L: each switch's on-resistance at 3 mA, the
       drivers' delays (the model's single driver delay is their mean), zcd's two front ends on
       2 and 40 mV/us ramps (trip over the sensed switch's resistance gives the trip current)

A comparator's static trip and delay come from two ramps, v = trip +- rate x delay, so that the model
switches where the block did on both.

The model bench
---------------

``make model CORNER=tt`` runs ``signoff sim signoff/slcr.toml model --corner tt``. After the block runs
and the model, the same command runs the transistor load step of ``benches/load_step.sp`` (the whole
circuit, the drawn blocks extracted) until vO has turned round: the run stops once vO has risen 10 mV
above its lowest after the step and lies inside 0.95 to 1.05 V. Both tR+ values are measured the same
way over that window, as ``benches/measure.py`` measures tR+ (the later of vO's lowest and its last
entry into the band). It prints:

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - figure
     - meaning
   * - tr_model_us
     - tR+ of the model
   * - tr_spice_us
     - tR+ of the transistors over the window
   * - tr_err_pct
     - abs(tr_model - tr_spice) / tr_spice, in percent (row model_tr_rise, at most 20)
   * - eff_pct
     - energy into vO over energy out of CIN, harvest packets drained into CO at vS 0.5 V (row
       efficiency, stretch, at least 60); the gate drive, which comes from vmax, is not counted
   * - cpu_s
     - CPU seconds of the whole command, its ngspice and vvp runs included

A row that asks for another vS than the corner's own (the efficiency's 0.5 V at tt and ss_cold) gets
the block runs and the model only, since the transistor load step runs at the corner's own vS.
The command exits non-zero when any simulation fails or a figure cannot be measured.

Records
-------

``make records`` runs the same bench at every corner with ``SLCR_MODEL_RECORDS=1``, which replaces the
transistor window by the model's records, and writes ``doc/records.rst``: 1 mA transmissions of 0.5 and
7 ms, 20 to 40 nA light load dumps at vS 0.5 V, and CB's charge from 1.6 to 2.0 V at vS 0.5 V with no
load. It takes about 10 CPU-minutes a corner.
