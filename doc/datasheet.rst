slcr: nanowatt TEG-harvesting charging regulator with battery assist
====================================================================

IHP SG13G2 hard macro. Preliminary: the figures below come from simulation only, and several
requirements are still open (see `What is open`_).

Overview
--------

slcr supplies a wireless sensor microcontroller from an on-chip thermoelectric generator and a
small rechargeable battery. It holds a 1.0 V rail (vO) for a load that idles at 20 nA and steps to
1 mA while a radio transmits for 0.5 to 7 ms.

- Harvests a source of 0.15 to 0.5 V open-circuit voltage behind 1 MOhm (at most 62 nW) at its
  maximum-power point, vIN = vS / 2 on average.
- Holds vO between 0.95 and 1.05 V at light load with no clock: three hysteretic comparators and
  one off-die inductor shared by three relaxation-oscillator loops.
- Sends the packets that vO does not need into the battery (vB 1.6 to 2.0 V).
- Catches a load step within microseconds and bucks from the battery until vO has stayed in its
  window for about 50 us after the load returns to idle.
- About 28 nA of controller current at 20 nA load and under 5 nA in power-down, at 27 C.
- Thresholds untrimmed; the three comparators and their nanoamp reference are drawn and extracted.

The design follows Chang and Rincón-Mora, "Fast Energy-Harvesting TEG-Supplied Charging Regulator
Microsystem", Sections II and III.

How it works
------------

::

    vS   RS 1M     VIN                    LXA   L 100u, 5 Ohm   LXB
   -(~)--/\/\--+-------[MI]--+-------------( off-die )--------+--[MOB]-- VOUT -+- CO 110n - load
               CIN 75n        +-[MOI]- VOUT                    +--[MB ]-- VBAT -+ CB 2.2u + battery
                                                               +--[MGB]-- GND

Every transfer is a packet of constant energy in discontinuous conduction through the one inductor:

Harvest
  CP_MPP fires when CIN has charged to VMPP (0.59 vS). MI and MGB energize L from CIN for tES
  (2.2 us at 27 C), which draws vIN down to about 0.7 VMPP, so that vIN averages vS / 2. The drain
  goes to VOUT through MOB when CP_O says vO is below its window (0.995 to 1.015 V), else to VBAT
  through MB, and ends when the zero-current detector trips. A re-arm wait of about 20 us follows.
  At the maximum-power point a packet fires every 20 to 30 ms.

Battery assist
  When the load takes more than the source gives, vO falls to CP_LD's trip (0.970 V). MI opens,
  MOI closes (LXA to VOUT), and buck packets run from VBAT back to back while CP_LD is low: MB
  energizes L for tEB, which is set from VBAT - VOUT so that the peak current (about 4.5 mA) does
  not depend on the battery, and MGB drains it into VOUT. Assist holds until CP_LD has stayed high
  for about 50 us (35 to 66 us over the corners), so that a load held at 1 mA does not drop back to
  harvesting between load-dump cycles.

Power-down
  PD high parks every switch, turns off the reference and comparators, and resets the logic. After
  PD is released the reference starts (about 100 us at 27 C), then the loops run; the first harvest
  packets go to VBAT until CP_MPP has been seen low once, so that a charged CIN cannot lift vO out
  of its window.
  Keep the load on VOUT at its idle level (the wake figures use 20 nA) until vO is in its window,
  because nothing regulates vO while the reference starts.

The logic (ctl) is clockless: SR latches of sg13g2 cells and a mutual-exclusion element between
harvest and assist. It runs from vO on lv devices; the power switches, drivers, comparators CP_O and
CP_LD, and the reference run from vmax, the higher of VBAT and VOUT, on hv devices.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - pin
     - type
     - function
   * - VIN
     - power in
     - the source's node: CIN to ground and the source behind its own resistance
   * - LXA, LXB
     - power
     - the inductor's two ends (100 uH, 5 Ohm series)
   * - VOUT
     - power out
     - the regulated rail, 1.0 V, with CO (110 nF) to ground
   * - VBAT
     - power
     - the battery, 1.6 to 2.0 V, with CB (2.2 uF) to ground
   * - VOUTC, VBATC
     - supply
     - the controller's own supply pins; tie to VOUT and VBAT at the package (separate so that the
       controller's current can be measured)
   * - GND
     - ground
     -
   * - PD
     - input
     - power-down, active high, a VOUTC logic level
   * - VREFO, VREFLD
     - input
     - reference voltages of CP_O (1.005 V) and CP_LD (0.980 V)
   * - VMPP
     - input
     - maximum-power set point, 0.59 vS, a reference voltage like VREFO and VREFLD

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - quantity
     - range
     - note
   * - source open-circuit voltage vS
     - 0.15 to 0.5 V
     - behind 1 MOhm
   * - battery vB
     - 1.6 to 2.0 V
     - behind 1 Ohm
   * - load on VOUT
     - 20 nA to 1 mA
     - steps both ways
   * - temperature
     - 0 to 70 C
     -
   * - off-die parts
     - L 100 uH (5 Ohm, 2 pF), CIN 75 nF, CO 110 nF, CB 2.2 uF (20 mOhm each)
     - as in benches/board.spice

Characteristics
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 13 15 15 15 12

   * - quantity
     - limit
     - tt (27 C, vB 1.8 V)
     - ss_cold (0 C, vB 1.6 V)
     - ff_hot (70 C, vB 2.0 V)
     - source, bench
   * - tR+, 20 nA to 1 mA step until vO stays in 0.95-1.05 V
     - at most 25 us
     - 8.86 us
     - run stops
     - 9.29 us
     - S+E, load_step
   * - vO undershoot, 1 mA steps both ways
     - at most 150 mV
     - 48.7 mV
     - run stops
     - 51.6 mV
     - S+E, load_step
   * - vO overshoot, 1 mA steps both ways
     - at most 150 mV
     - 11.6 mV
     - run stops
     - 4.9 mV
     - S+E, load_step
   * - lowest vO at 20 nA, vS 0.15 / 0.5 V
     - at least 0.95 V
     - 0.9703 / 0.9703 V
     - runs stop
     - 0.9697 / 0.9697 V
     - S+E, static
   * - highest vO at 20 nA, vS 0.15 / 0.5 V
     - at most 1.05 V
     - 1.0171 / 1.0272 V
     - runs stop
     - 1.0133 / 1.0237 V
     - S+E, static
   * - vO at 20 nA over 4 mismatch samples
     - 0.95 to 1.05 V
     - 0.9663 to 1.0289 V where the samples end
     - most samples stop
     - 0.9657 to 1.0265 V
     - S+E, static, samples 1-4
   * - source power over its maximum, vS 0.15 / 0.5 V
     - at least 80 %
     - 91.4 / 98.0 %
     - runs stop
     - 91.8 / 98.1 %
     - S+E, static
   * - source power over its maximum at vS 0.5 V, typical
     - at least 90 %
     - 98.7 %
     -
     -
     - S+E, idle
   * - tES, harvest energize time
     - 1.4 to 3.2 us
     - 2.20 us
     - 2.65 us
     - 1.80 us
     - S+E, tes
   * - controller current at 20 nA load
     - at most 30 nA
     - 27.8 nA
     -
     -
     - S+E, idle
   * - controller current in power-down
     - at most 5 nA
     - 4.84 nA
     -
     -
     - S+E, idle
   * - power-down release to vO in its window, vo0 0.8 / 1.0 V, 20 nA load
     - at most 1000 us
     - 108.0 / 99.7 us
     - run stops / 224.0 us
     - 49.6 / 42.0 us
     - S+E, wake
   * - the same with CIN charged to vS 0.5 V, 20 nA load
     - at most 1000 us
     - 108.0 / 99.7 us
     - 234.1 / 224.0 us
     - (as above)
     - S+E, wake
   * - reference start after a battery ramp and PD release, VOUTC 1.0 / 0.8 V
     - at most 1000 us
     - 0.73 / 0.75 us
     - 1.16 / 1.24 us
     - 0.52 / 0.53 us
     - S+E, ref_start
   * - harvest packets at the maximum-power point after vIN comes down from vS
     - at least 2
     - 2
     -
     -
     - S+E, idle
   * - model tR+ against the transistors' tR+
     - at most 20 %
     - 1.34 %
     - 1.93 %
     - 1.28 %
     - M and S+E, model
   * - power-stage efficiency, CIN to vO at vS 0.5 V (stretch)
     - at least 60 %
     - 75.7 %
     - 69.0 %
     - 79.1 %
     - M, model
   * - CP_LD falling trip from VREFLD (hcmp_n)
     - at least -30 mV
     - -8.93 mV
     - -8.77 mV
     - -9.37 mV
     - E, blk_hcmp_n
   * - CP_MPP rising trip from VMPP (hcmp_p)
     - within 30 mV
     - 1.19 mV
     - 1.36 mV
     - 0.58 mV
     - E, blk_hcmp_p
   * - ref_na start from PD release (ref_na)
     - at most 1000 us
     - 100.1 us
     - 227.4 us
     - 42.1 us
     - E, blk_ref_na
   * - logic bench: failed checks, RTL and netlist
     - 0
     - 0 of 48,478
     -
     -
     - L, logic
   * - logic reset test: outputs unknown after reset
     - 0
     - 0 of 13
     -
     -
     - L, logic
   * - logic: worst slack at slow and fast corners, 5 % derate
     - at least 0 ns
     - 3.66 ns
     -
     -
     - L, flow
   * - logic: routing violations
     - 0
     - 0
     -
     -
     - L, flow

Sources: S+E, whole-circuit transistors with the three drawn blocks extracted and every other block
from its schematic with estimated wire loads, the logic as synthesised sg13g2 cells; E, a drawn
block alone, extracted; M, the real-number model, with its parameters from block runs at the same
corner; L, the logic in Icarus or the kit's OpenROAD flow. Every figure comes from the CI run of
``signoff run`` on each configuration in signoff/ (bench named in the last column); "run stops"
means that ngspice ended the run with 'timestep too small' before the figure was decided.
The corners vary vS too: 0.15 V at ss_cold and 0.5 V at ff_hot, unless the row names vS.

Curves
------

Load step at the three corners (the ss_cold run stops 102 us after the step, after vO has
recovered):

.. image:: plots/load_step_corners.png

The two extremes of the 20 nA cycle at tt, vS 0.15 V: a harvest packet landing just under CP_O's
rising trip (left) and vO's fall onto CP_LD's trip with the assist burst after it (right):

.. image:: plots/limit_cycle_tt.png

Power drawn from the source at vS 0.15 and 0.5 V against the source's maximum:

.. image:: plots/harvest_vs.png

Wake from vO 0.8 V (the ss_cold run stops where the assist hold ends):

.. image:: plots/wake_0.8.png

The model against the transistors over the load step's window at tt:

.. image:: plots/model_load_step_tt.png

The curves are drawn by doc/plot_datasheet.py (``make datasheet-plots``) and model/plot_window.py
from run folders of ``signoff run signoff/slcr.toml`` on de1e278, whose circuits and decks are
those of this release; the load step at ff_hot, which reached its time limit in that run on a shared
machine, comes from ``signoff sim signoff/slcr.toml load_step --corner ff_hot`` of the same commit
(tR+ 9.28 us, 738 s of CPU), and the model's plot from ``signoff sim`` of the model bench at tt.
CB's charge, the model's record, is a table in doc/records.rst.

Drawn blocks
------------

.. list-table::
   :header-rows: 1

   * - block
     - size
     - layout
   * - hcmp_n (CP_O, CP_LD)
     - 48.3 x 45.9 um
     - .. image:: plots/hcmp_n_layout.png
          :width: 240px
   * - hcmp_p (CP_MPP)
     - 33.7 x 28.1 um
     - .. image:: plots/hcmp_p_layout.png
          :width: 240px
   * - ref_na
     - 81.7 x 144.1 um
     - .. image:: plots/ref_na_layout.png
          :width: 240px

Each is drawn in Magic from the kit's device generators by one script under layout/, passes the
kit's KLayout DRC with no error, matches its schematic in LVS, and is simulated from its extracted
netlist in every whole-circuit bench.

What is open
------------

signoff/pending holds every open item with its reason. In short:

- At ss_cold the whole-circuit runs stop with 'timestep too small' where the assist hold's timer
  ends (load step, wake from 0.8 V) and in the static bench's phase that pulls vO onto CP_LD's trip,
  so tR+, the over- and undershoot, the 20 nA window, the harvest and the wake from 0.8 V have no
  figure there. The cause has not been found (doc/failures/slcr-ss-cold-assist-stops.md).
- The drains end with 0.25 to 0.87 mA still in the inductor; the damper takes it.
- A whole sign-off run takes about 300 CPU-minutes, not 240 (doc/failures/slcr-ci-budget.md).
- In the model's records (doc/records.rst), CB does not charge from 1.6 to 2.0 V at vS 0.5 V with
  no load: the blocks on vmax draw about as much from the battery as the source gives.

These figures are from simulation; nothing has been measured on silicon.
