Benches and their CPU time
==========================

The plan's bench table gave each whole-circuit bench a few minutes of CPU at the typical corner. The
table below replaces that column with what the benches took here: one ngspice thread a run, schematic
netlists (every analog block in transistors, the logic as synthesised sg13g2 cells, about 950
transistors and 4500 nodes), ``signoff sim signoff/slcr.toml BENCH --corner tt`` unless said, KLU,
and each deck's own ``cpu_s`` figure (ngspice's ``rusage time``). Runs in CI share the 8 cores and
take somewhat longer.

.. list-table::
   :header-rows: 1
   :widths: 12 30 12 16 30

   * - bench
     - what it runs
     - sim time
     - CPU at tt (measured)
     - plan's estimate and what changed
   * - load_step
     - 20 nA to 1 mA at 600 us, held 250 us, back to 20 nA; starts from power-down, so the first
       600 us hold the reference's start-up
     - 1 ms
     - 2039 s to 652.6 us, where the run stopped ('timestep too small'); 4176 points before the
       step, then 750 points a microsecond in the burst, so the whole run would need about two hours
     - 400 us, at most 5 min. The step waits for bias_ok (an operating point with PD high is the
       only start that converged, see doc/failures/slcr-operating-point.md); the held burst is
       the cost: 250 us at 750 points a microsecond.
   * - static
     - 20 nA, vs from the row, 200 ms from a start next to a trip point, steps of at most 1 us
     - 200 ms
     - 5448 s at vs 0.5 V; 4466 s at vs 0.15 V from a wrong start (signoff/pending); both runs of
       the deck alone, outside signoff's time limit
     - at most 3 min. Steps of at most 1 us (doc/failures/slcr-slow-edge-timestep.md) make about
       200 000 points a run; with 30 runs a CI cannot hold it (below).
   * - tes
     - one harvest packet from vIN 2 mV over VMPP, 20 us past zcd
     - 900 us
     - 291 s (schematic, run tes at tt); 310 s at ff_hot
     - at most 1 min. The packet itself is about 2000 points; the rest is the reference's start-up.
   * - idle
     - harvest at vs 0.5 V from CIN at vS until 76 ms, then power-down to 80 ms, steps of at most
       1 us
     - 80 ms
     - 2323 s (run idle at tt, vs 0.5 V)
     - at most 5 min; the 1 us steps as for static.
   * - wake
     - power-down release at 20 us with vO at vo0
     - 1.5 ms
     - 395-423 s at vo0 1.0 V; 1369-1399 s at vo0 0.8 V, where buck packets lift vO into its window
     - at most 3 min
   * - ref_start
     - ref_na and vmax_sel alone: VBAT ramp of ramp_us, then power-down release
     - 2 ms
     - 11-28 s (six runs, three corners)
     - at most 1 min: met

The block benches (``blk_*``, not in CI) take 5 to 110 s each.

What CI runs
------------

A ``signoff run`` makes 3 load_step runs, 30 static runs (6 nominal and 24 mismatch samples), 3 tes,
1 idle, 12 wake (four of them for the project's own row wake_charged_cin) and 6 ref_start runs. At the
CPU above, the static runs alone would need about 40 hours of CPU, far over CI's budget of
120 minutes on 8 cores. The static bench therefore has a 5-minute limit in
``signoff/slcr.toml``: every static run stops there, its rows (vo_low, vo_high, their mismatch rows
and harvest_corners) fail and stand on ``signoff/pending`` with the figures of the hand runs at tt,
until the bench is made faster. load_step stops at 45 minutes: no load_step run has yet reached its end (the tt run stops at
52.6 us after the step with 'timestep too small', after 34 minutes), and a whole one would need
about two hours. The other limits (idle 75, wake 40, tes 15, ref_start 5 minutes) sit well above the
CPU measured here, so that those runs finish in CI.
