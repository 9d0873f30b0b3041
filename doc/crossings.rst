.. Written by crossings/run.py from crossings/slcr.crossings.toml (make crossings). Do not edit by hand.

slcr at the corner crossings
============================

Every block bench and the whole-circuit wake and load_step benches run once at each corner crossing that the specification's ranges allow: slow and cold with the battery high, fast and hot with the battery low, and the passives against the transistors. These runs are outside CI. You make them with ``make crossings`` (``JOBS`` runs at a time, one ngspice thread each), which calls crossings/run.py on crossings/slcr.crossings.toml and writes this page from what the runs printed. Failed runs are kept.

The figures come from the extracted layouts of hcmp_n and hcmp_p and from the schematics of every other block (ref_na, vmax_sel, dly_es, dly_eb, dly_hold, zcd, drv, pwr), with their estimated wire loads. The logic and the benches use the kit's standard cells from the kit's netlist. Each run's own netlists are named in its table, as signoff sim reported them.

The runs were made on the project at ``b52df61``.

This record is partial: it holds 1 of the 48 runs of the configuration. A run that was not made is marked ``not run``, and the list at the end names them.

Corners
-------

vB is the battery voltage (the corner's vdd) and vS the source's open-circuit voltage.

.. list-table::
   :header-rows: 1

   * - crossing
     - transistors
     - res / cap / hbt
     - temperature
     - vB
     - vS
   * - ss_cold_vb_high
     - ss
     - wcs / wcs / wcs
     - 0 C
     - 2.0 V
     - 0.15 V
   * - ff_hot_vb_low
     - ff
     - bcs / bcs / bcs
     - 70 C
     - 1.6 V
     - 0.5 V
   * - ss_rc_fast
     - ss
     - bcs / bcs / wcs
     - 0 C
     - 1.6 V
     - 0.15 V
   * - ff_rc_slow
     - ff
     - wcs / wcs / bcs
     - 70 C
     - 2.0 V
     - 0.5 V

Figures
-------

Each table holds one bench's figures at the crossings, with the limits of the specification's rows that use the figure (from signoff/). A figure outside a row's limit is printed in bold and marked ``out``. One that misses only a stretch row is marked ``stretch``. The worst column holds the figure nearest to or furthest beyond its limits over the crossings.

blk_dly_es
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - limits
     - ss_cold_vb_high
     - ff_hot_vb_low
     - ss_rc_fast
     - ff_rc_slow
     - worst
   * - t10
     -
     - 2.6451e-06
     - not run
     - not run
     - not run
     -
   * - t10b
     -
     - 2.6448e-06
     - not run
     - not run
     - not run
     -
   * - t09
     -
     - 2.6699e-06
     - not run
     - not run
     - not run
     -
   * - t11
     -
     - 2.6289e-06
     - not run
     - not run
     - not run
     -
   * - tf10
     -
     - 2.2455e-09
     - not run
     - not run
     - not run
     -
   * - q_run
     -
     - 4.8319e-12
     - not run
     - not run
     - not run
     -
   * - i_idle
     -
     - 2.8941e-12
     - not run
     - not run
     - not run
     -
   * - i_idle0
     -
     - 2.7504e-12
     - not run
     - not run
     - not run
     -
   * - tes_us
     -
     - 2.6451
     - not run
     - not run
     - not run
     -
   * - tes2_us
     -
     - 2.6448
     - not run
     - not run
     - not run
     -
   * - tes_09_us
     -
     - 2.6699
     - not run
     - not run
     - not run
     -
   * - tes_11_us
     -
     - 2.6289
     - not run
     - not run
     - not run
     -
   * - tes_vdep_pct
     -
     - 0.93707
     - not run
     - not run
     - not run
     -
   * - tfall_ns
     -
     - 2.2455
     - not run
     - not run
     - not run
     -
   * - e_run_pj
     -
     - 4.8319
     - not run
     - not run
     - not run
     -
   * - i_idle_na
     -
     - 0.0028941
     - not run
     - not run
     - not run
     -
   * - vref_v
     -
     - 0.61352
     - not run
     - not run
     - not run
     -

.. list-table::
   :header-rows: 1
   :widths: 12 8 8 20 20 32

   * - crossing
     - cpu_s
     - wall s
     - as ngspice read it
     - netlists
     - command
   * - ss_cold_vb_high
     - 63.0
     - 64
     - ss, 2 v, 0 c, res wcs, cap wcs, hbt wcs
     - Schematic of sg13g2_buf_1, dly_es, sg13g2_inv_1
     - ``signoff sim crossings/slcr.crossings.toml blk_dly_es --corner ss_cold_vb_high -j 1 --out build/crossings/blk_dly_es.ss_cold_vb_high``
   * - ff_hot_vb_low
     - not run
     -
     -
     -
     - ``signoff sim crossings/slcr.crossings.toml blk_dly_es --corner ff_hot_vb_low -j 1 --out build/crossings/blk_dly_es.ff_hot_vb_low``
   * - ss_rc_fast
     - not run
     -
     -
     -
     - ``signoff sim crossings/slcr.crossings.toml blk_dly_es --corner ss_rc_fast -j 1 --out build/crossings/blk_dly_es.ss_rc_fast``
   * - ff_rc_slow
     - not run
     -
     -
     -
     - ``signoff sim crossings/slcr.crossings.toml blk_dly_es --corner ff_rc_slow -j 1 --out build/crossings/blk_dly_es.ff_rc_slow``

What failed
-----------

No run of the 1 made failed, and no figure missed a row's limit.

Not run
-------

- blk_ref_na at ss_cold_vb_high, ff_hot_vb_low, ss_rc_fast, ff_rc_slow
- blk_vmax_sel at ss_cold_vb_high, ff_hot_vb_low, ss_rc_fast, ff_rc_slow
- blk_hcmp_n at ss_cold_vb_high, ff_hot_vb_low, ss_rc_fast, ff_rc_slow
- blk_hcmp_p at ss_cold_vb_high, ff_hot_vb_low, ss_rc_fast, ff_rc_slow
- blk_dly_es at ff_hot_vb_low, ss_rc_fast, ff_rc_slow
- blk_dly_eb at ss_cold_vb_high, ff_hot_vb_low, ss_rc_fast, ff_rc_slow
- blk_dly_hold at ss_cold_vb_high, ff_hot_vb_low, ss_rc_fast, ff_rc_slow
- blk_zcd at ss_cold_vb_high, ff_hot_vb_low, ss_rc_fast, ff_rc_slow
- blk_drv at ss_cold_vb_high, ff_hot_vb_low, ss_rc_fast, ff_rc_slow
- wake, vo0 = 0.8 at ss_cold_vb_high, ff_hot_vb_low, ss_rc_fast, ff_rc_slow
- wake, vo0 = 1.0 at ss_cold_vb_high, ff_hot_vb_low, ss_rc_fast, ff_rc_slow
- load_step at ss_cold_vb_high, ff_hot_vb_low, ss_rc_fast, ff_rc_slow
