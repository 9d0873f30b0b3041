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

CHARACTERISTICS_TABLE

Curves
------

CURVES

Drawn blocks
------------

DRAWN_BLOCKS

What is open
------------

OPEN_ITEMS
