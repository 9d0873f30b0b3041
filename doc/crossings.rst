.. Written by crossings/run.py from crossings/slcr.crossings.toml (make crossings). Do not edit by hand.

slcr at the corner crossings
============================

Every block bench and the whole-circuit wake and load_step benches run once at each corner crossing that the specification's ranges allow: slow and cold with the battery high, fast and hot with the battery low, and the passives against the transistors. These runs are outside CI. You make them with ``make crossings`` (``JOBS`` runs at a time, one ngspice thread each), which calls crossings/run.py on crossings/slcr.crossings.toml and writes this page from what the runs printed. Failed runs are kept.

The figures come from the extracted layouts of hcmp_n, hcmp_p and ref_na and from the schematics of every other block (vmax_sel, dly_es, dly_eb, dly_hold, zcd, drv, pwr), with their estimated wire loads. The logic and the benches use the kit's standard cells from the kit's netlist. Each run's own netlists are named in its table, as signoff sim reported them.

The runs were made on the project at ``de1e278``.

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

blk_ref_na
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
   * - co
     -
     - 8.9206e-10
     - 1.1736e-09
     - 8.6539e-10
     - 1.2021e-09
     -
   * - ld
     -
     - 5.6498e-09
     - 4.5055e-09
     - 5.0801e-09
     - 4.8727e-09
     -
   * - mp
     -
     - 9.5338e-10
     - 1.2463e-09
     - 9.2925e-10
     - 1.2718e-09
     -
   * - ho
     -
     - -5.5635e-13
     - 5.206e-12
     - -6.2507e-13
     - 4.2722e-12
     -
   * - tot
     -
     - 1.0033e-08
     - 9.6609e-09
     - 9.3361e-09
     - 1.0849e-08
     -
   * - t90
     -
     - 2.0651e-05
     - 2.086e-05
     - 2.1158e-05
     - 2.0539e-05
     -
   * - t10
     -
     - 0.00046462
     - 0.00045828
     - 0.00046711
     - 0.0004625
     -
   * - tok
     -
     - 0.00018317
     - 8.1138e-05
     - 0.00019547
     - 7.1941e-05
     -
   * - ldb
     -
     - 2.4713e-07
     - 2.3051e-07
     - 2.3085e-07
     - 2.5104e-07
     -
   * - hob
     -
     - 1.5018e-08
     - 2.2428e-08
     - 1.5168e-08
     - 2.2987e-08
     -
   * - tld
     -
     - 0.0010258
     - 0.0010217
     - 0.0010222
     - 0.0010216
     -
   * - co0
     -
     - 7.9974e-10
     - 1.1939e-09
     - 8.0334e-10
     - 1.221e-09
     -
   * - ld0
     -
     - 6.4147e-09
     - 5.487e-09
     - 5.9624e-09
     - 5.8965e-09
     -
   * - mp0
     -
     - 8.5688e-10
     - 1.267e-09
     - 8.6321e-10
     - 1.291e-09
     -
   * - co1
     -
     - 7.5324e-10
     - 1.1288e-09
     - 7.534e-10
     - 1.1562e-09
     -
   * - ld1
     -
     - 4.7813e-09
     - 4.3053e-09
     - 4.4645e-09
     - 4.6455e-09
     -
   * - mp1
     -
     - 8.2155e-10
     - 1.2126e-09
     - 8.2211e-10
     - 1.2376e-09
     -
   * - okmin
     -
     - 0.9957
     - 0.9969
     - 0.9957
     - 0.99691
     -
   * - ipd
     -
     - 8.935e-12
     - 2.1823e-10
     - 9.0254e-12
     - 2.3301e-10
     -
   * - opd
     -
     - 4.4639e-12
     - 6.5559e-12
     - 4.4724e-12
     - 6.599e-12
     -
   * - lpd
     -
     - 8.746e-12
     - 1.2235e-10
     - 8.8633e-12
     - 1.3058e-10
     -
   * - mpd
     -
     - 8.3622e-13
     - 1.3508e-12
     - 8.3825e-13
     - 1.3502e-12
     -
   * - okpd
     -
     - 8.0364e-08
     - 1.0376e-06
     - 8.0266e-08
     - 1.0376e-06
     -
   * - ib_co_na
     -
     - 0.89206
     - 1.1736
     - 0.86539
     - 1.2021
     -
   * - ib_ld_na
     -
     - 5.6498
     - 4.5055
     - 5.0801
     - 4.8727
     -
   * - ib_mpp_na
     -
     - 0.95338
     - 1.2463
     - 0.92925
     - 1.2718
     -
   * - ib_hold_idle_na
     -
     - -0.00055635
     - 0.005206
     - -0.00062507
     - 0.0042722
     -
   * - i_own_na
     -
     - 3.4913
     - 3.9818
     - 3.3906
     - 4.7747
     -
   * - t_start_us
     -
     - 0.65086
     - 0.86042
     - 1.1577
     - 0.53923
     -
   * - t_settle_us
     -
     - 444.62
     - 438.28
     - 447.11
     - 442.5
     -
   * - bias_ok_us
     - at most 1000 us (ref_na_start)
     - 163.17
     - 61.138
     - 175.47
     - 51.941
     - 175.47
   * - ib_ld_burst_na
     -
     - 247.13
     - 230.51
     - 230.85
     - 251.04
     -
   * - ib_hold_burst_na
     -
     - 15.018
     - 22.428
     - 15.168
     - 22.987
     -
   * - t_ld_step_us
     -
     - 5.762
     - 1.718
     - 2.181
     - 1.61
     -
   * - dip_co_pct
     -
     - -5.8139
     - -5.4571
     - -6.2166
     - -5.302
     -
   * - dip_ld_pct
     -
     - -25.464
     - -21.535
     - -25.122
     - -21.217
     -
   * - dip_mpp_pct
     -
     - -4.1227
     - -4.2984
     - -4.7609
     - -4.1367
     -
   * - bias_ok_min_v
     -
     - 0.9957
     - 0.9969
     - 0.9957
     - 0.99691
     -
   * - i_pd_na
     -
     - 0.008935
     - 0.21823
     - 0.0090254
     - 0.23301
     -
   * - i_out_pd_na
     -
     - 0.014046
     - 0.13026
     - 0.014174
     - 0.13853
     -
   * - bias_ok_pd_v
     -
     - 8.0364e-08
     - 1.0376e-06
     - 8.0266e-08
     - 1.0376e-06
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
     - 21.8
     - 24
     - ss, 2 v, 0 c, res wcs, cap wcs, hbt wcs
     - Schematic of sg13g2_inv_1
     - ``signoff sim crossings/slcr.crossings.toml blk_ref_na --corner ss_cold_vb_high -j 1 --out build/crossings/blk_ref_na.ss_cold_vb_high``
   * - ff_hot_vb_low
     - 19.5
     - 22
     - ff, 1.6 v, 70 c, res bcs, cap bcs, hbt bcs
     - Schematic of sg13g2_inv_1
     - ``signoff sim crossings/slcr.crossings.toml blk_ref_na --corner ff_hot_vb_low -j 1 --out build/crossings/blk_ref_na.ff_hot_vb_low``
   * - ss_rc_fast
     - 21.4
     - 24
     - ss, 1.6 v, 0 c, res bcs, cap bcs, hbt wcs
     - Schematic of sg13g2_inv_1
     - ``signoff sim crossings/slcr.crossings.toml blk_ref_na --corner ss_rc_fast -j 1 --out build/crossings/blk_ref_na.ss_rc_fast``
   * - ff_rc_slow
     - 19.5
     - 22
     - ff, 2 v, 70 c, res wcs, cap wcs, hbt bcs
     - Schematic of sg13g2_inv_1
     - ``signoff sim crossings/slcr.crossings.toml blk_ref_na --corner ff_rc_slow -j 1 --out build/crossings/blk_ref_na.ff_rc_slow``

blk_vmax_sel
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - limits
     - ss_cold_vb_high
     - ff_hot_vb_low
     - ss_rc_fast
     - ff_rc_slow
     - worst
   * - tflip
     -
     - 2.466e-06
     - 3.8484e-06
     - 2.9158e-06
     - 3.1509e-06
     -
   * - vbf
     -
     - 0.49321
     - 0.61576
     - 0.46653
     - 0.6302
     -
   * - iq
     -
     - 1.1421e-15
     - 1.7346e-13
     - 7.9373e-16
     - 5.7615e-13
     -
   * - dmax
     -
     - 0.040627
     - 0.042161
     - 0.051026
     - 0.032873
     -
   * - vo_hi
     -
     - 2.4999
     - 2.0998
     - 2.0999
     - 2.4997
     -
   * - vm_hi
     -
     - 2.0004
     - 1.8404
     - 1.6006
     - 2.1527
     -
   * - vb_end
     -
     - 2
     - 1.6
     - 1.6
     - 2
     -
   * - vm_end
     -
     - 2
     - 1.6
     - 1.6
     - 2
     -
   * - tback
     -
     - missing
     - 0.00011795
     - missing
     - 0.0001188
     -
   * - vbb
     -
     - missing
     - 1.6
     - missing
     - 2
     -
   * - vob
     -
     - missing
     - 1.9873
     - missing
     - 2.4101
     -
   * - t_flip_us
     -
     - missing
     - 3.8484
     - missing
     - 3.1509
     -
   * - vbat_flip_mv
     -
     - missing
     - -384.24
     - missing
     - -369.8
     -
   * - i_q_na
     -
     - missing
     - 0.00017346
     - missing
     - 0.00057615
     -
   * - vmax_drop_mv
     -
     - missing
     - 42.161
     - missing
     - 32.873
     -
   * - vout_flip_mv
     -
     - missing
     - 387.32
     - missing
     - 410.06
     -
   * - vmax_follow_mv
     -
     - missing
     - 259.38
     - missing
     - 346.91
     -
   * - vmax_return_mv
     -
     - missing
     - 0
     - missing
     - 0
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
     - missing
     - 2
     - ss, 2 v, 0 c, res wcs, cap wcs, hbt wcs
     - Schematic of vmax_sel
     - ``signoff sim crossings/slcr.crossings.toml blk_vmax_sel --corner ss_cold_vb_high -j 1 --out build/crossings/blk_vmax_sel.ss_cold_vb_high``
   * - ff_hot_vb_low
     - 1.6
     - 3
     - ff, 1.6 v, 70 c, res bcs, cap bcs, hbt bcs
     - Schematic of vmax_sel
     - ``signoff sim crossings/slcr.crossings.toml blk_vmax_sel --corner ff_hot_vb_low -j 1 --out build/crossings/blk_vmax_sel.ff_hot_vb_low``
   * - ss_rc_fast
     - missing
     - 2
     - ss, 1.6 v, 0 c, res bcs, cap bcs, hbt wcs
     - Schematic of vmax_sel
     - ``signoff sim crossings/slcr.crossings.toml blk_vmax_sel --corner ss_rc_fast -j 1 --out build/crossings/blk_vmax_sel.ss_rc_fast``
   * - ff_rc_slow
     - 1.4
     - 2
     - ff, 2 v, 70 c, res wcs, cap wcs, hbt bcs
     - Schematic of vmax_sel
     - ``signoff sim crossings/slcr.crossings.toml blk_vmax_sel --corner ff_rc_slow -j 1 --out build/crossings/blk_vmax_sel.ff_rc_slow``

blk_hcmp_n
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
   * - vf
     -
     - -0.0087146, -0.0088708, -0.0088888
     - -0.0094173, -0.0094455, -0.010001
     - -0.0087691, -0.0089144, -0.009902
     - -0.0093686, -0.0094042, -0.0098872
     -
   * - vr
     -
     - 0.0087149, 0.008883, 0.0089181
     - 0.0094146, 0.0094503, 0.0099712
     - 0.0087678, 0.00892, 0.0099346
     - 0.0093672, 0.0094141, 0.0099234
     -
   * - ihi
     -
     - 7.7243e-09, 1.5395e-09, 3.8406e-07
     - 8.4695e-09, 1.7219e-09, 4.0986e-07
     - 7.6762e-09, 1.5312e-09, 3.7076e-07
     - 8.5387e-09, 1.7357e-09, 4.1322e-07
     -
   * - ilo
     -
     - 7.7198e-09, 1.5376e-09, 3.8375e-07
     - 8.4275e-09, 1.6813e-09, 4.0965e-07
     - 7.6717e-09, 1.5292e-09, 3.7043e-07
     - 8.4967e-09, 1.6951e-09, 4.1301e-07
     -
   * - trip_fall_mv
     - at least -30 mV (cp_ld_trip_fall)
     - -8.7146
     - -9.4173
     - -8.7691
     - -9.3686
     - -9.4173
   * - trip_rise_mv
     -
     - 8.7149
     - 9.4146
     - 8.7678
     - 9.3673
     -
   * - hys_mv
     -
     - 17.429
     - 18.832
     - 17.537
     - 18.736
     -
   * - i_tot_na
     -
     - 7.7243
     - 8.4695
     - 7.6762
     - 8.5387
     -
   * - i_lo_na
     -
     - 7.7198
     - 8.4275
     - 7.6717
     - 8.4967
     -
   * - hys_cpo_mv
     -
     - 17.754
     - 18.896
     - 17.834
     - 18.818
     -
   * - ctr_cpo_mv
     -
     - 0.0060775
     - 0.0024055
     - 0.002823
     - 0.004976
     -
   * - i_cpo_na
     -
     - 1.5395
     - 1.7219
     - 1.5312
     - 1.7357
     -
   * - vr50
     -
     - 0.013522
     - 0.014109
     - 0.013172
     - 0.014416
     -
   * - vr5
     -
     - 0.0094909
     - 0.010123
     - 0.0095034
     - 0.010107
     -
   * - cpo_lag_50_mv
     -
     - 4.6387
     - 4.6586
     - 4.2516
     - 5.0021
     -
   * - cpo_lag_5_mv
     -
     - 0.60797
     - 0.67292
     - 0.58337
     - 0.69331
     -
   * - hys_burst_mv
     -
     - 17.807
     - 19.972
     - 19.837
     - 19.811
     -
   * - i_burst_na
     -
     - 384.06
     - 409.86
     - 370.76
     - 413.22
     -
   * - tcf
     -
     - 1.1705e-05, 5.0622e-06, 2.6704e-05
     - 1.1705e-05, 5.0621e-06, 2.6704e-05
     - 1.1705e-05, 5.0622e-06, 2.6704e-05
     - 1.1705e-05, 5.0621e-06, 2.6704e-05
     -
   * - tof
     -
     - 1.1984e-05, 5.0988e-06, 2.8683e-05
     - 1.2149e-05, 5.1046e-06, 2.9282e-05
     - 1.2104e-05, 5.1015e-06, 2.8806e-05
     - 1.2136e-05, 5.103e-06, 2.9168e-05
     -
   * - tcr
     -
     - 2.5497e-05, 1.0143e-05
     - 2.5496e-05, 1.0143e-05
     - 2.5496e-05, 1.0143e-05
     - 2.5496e-05, 1.0143e-05
     -
   * - tor
     -
     - 2.5857e-05, 1.0519e-05
     - 2.5974e-05, 1.0354e-05
     - 2.5956e-05, 1.0434e-05
     - 2.5981e-05, 1.0397e-05
     -
   * - tp_burst_fall_slow_ns
     -
     - 278.84
     - 444.26
     - 398.72
     - 430.78
     -
   * - tp_burst_rise_slow_ns
     -
     - 360.55
     - 477.43
     - 459.83
     - 484.82
     -
   * - tp_burst_fall_fast_ns
     -
     - 36.624
     - 42.561
     - 39.287
     - 40.858
     -
   * - tp_burst_rise_fast_ns
     -
     - 376.32
     - 211.26
     - 291.54
     - 254.44
     -
   * - tp_burst_ns
     -
     - 376.32
     - 477.43
     - 459.83
     - 484.82
     -
   * - tp_ld_us
     -
     - 1.9786
     - 2.5778
     - 2.1016
     - 2.4637
     -
   * - i0
     -
     - 7.7243e-09
     - 8.4695e-09
     - 7.6762e-09
     - 8.5387e-09
     -
   * - i1
     -
     - 7.8224e-09
     - 8.6178e-09
     - 7.7624e-09
     - 8.7017e-09
     -
   * - i_droop_na
     -
     - 0.098083
     - 0.14828
     - 0.086222
     - 0.16296
     -
   * - ipd
     -
     - 3.1394e-12
     - 4.802e-12
     - 3.0772e-12
     - 4.8878e-12
     -
   * - vopd
     -
     - 4.6525e-07
     - 1.1822e-06
     - 4.394e-07
     - 1.2187e-06
     -
   * - i_pd_na
     -
     - 0.0031394
     - 0.004802
     - 0.0030772
     - 0.0048878
     -
   * - out_pd_v
     -
     - 4.6525e-07
     - 1.1822e-06
     - 4.394e-07
     - 1.2187e-06
     -
   * - tup
     -
     - 2.209e-05
     - 2.4324e-05
     - 3.317e-05
     - 2.561e-05
     -
   * - ist
     -
     - 5.0192e-09
     - 8.7075e-09
     - 6.4979e-09
     - 9.0438e-09
     -
   * - t_start_us
     -
     - 12.09
     - 14.324
     - 23.17
     - 15.61
     -
   * - i_start_na
     -
     - 5.0192
     - 8.7075
     - 6.4979
     - 9.0438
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
     - 65.8
     - 67
     - ss, 2 v, 0 c, res wcs, cap wcs, hbt wcs
     - Schematic of sg13g2_inv_1
     - ``signoff sim crossings/slcr.crossings.toml blk_hcmp_n --corner ss_cold_vb_high -j 1 --out build/crossings/blk_hcmp_n.ss_cold_vb_high``
   * - ff_hot_vb_low
     - 64.9
     - 66
     - ff, 1.6 v, 70 c, res bcs, cap bcs, hbt bcs
     - Schematic of sg13g2_inv_1
     - ``signoff sim crossings/slcr.crossings.toml blk_hcmp_n --corner ff_hot_vb_low -j 1 --out build/crossings/blk_hcmp_n.ff_hot_vb_low``
   * - ss_rc_fast
     - 65.7
     - 67
     - ss, 1.6 v, 0 c, res bcs, cap bcs, hbt wcs
     - Schematic of sg13g2_inv_1
     - ``signoff sim crossings/slcr.crossings.toml blk_hcmp_n --corner ss_rc_fast -j 1 --out build/crossings/blk_hcmp_n.ss_rc_fast``
   * - ff_rc_slow
     - 63.8
     - 65
     - ff, 2 v, 70 c, res wcs, cap wcs, hbt bcs
     - Schematic of sg13g2_inv_1
     - ``signoff sim crossings/slcr.crossings.toml blk_hcmp_n --corner ff_rc_slow -j 1 --out build/crossings/blk_hcmp_n.ff_rc_slow``

blk_hcmp_p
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
   * - tcr
     -
     - 0.0084331
     - 0.0084331
     - 0.0084331
     - 0.0084331
     -
   * - tor
     -
     - 0.0088922
     - 0.0085842
     - 0.0088865
     - 0.0086272
     -
   * - vr
     -
     - 0.0013773
     - 0.0004533
     - 0.0013602
     - 0.0005821
     -
   * - vf
     -
     - -0.0055475
     - -0.0056644
     - -0.0057831
     - -0.0054777
     -
   * - ilo
     -
     - 1.7916e-09
     - 1.7873e-09
     - 1.7859e-09
     - 1.7995e-09
     -
   * - ihi
     -
     - 1.795e-09
     - 1.789e-09
     - 1.7799e-09
     - 1.8786e-09
     -
   * - trip_rise_mv
     - -30 to 30 mV (cp_mpp_trip_rise)
     - 1.3773
     - 0.4533
     - 1.3602
     - 0.5821
     - 1.3773
   * - trip_fall_mv
     -
     - -5.5475
     - -5.6644
     - -5.7831
     - -5.4777
     -
   * - hys_mv
     -
     - 6.9248
     - 6.1177
     - 7.1433
     - 6.0598
     -
   * - tp_rise_us
     -
     - 459.09
     - 151.1
     - 453.39
     - 194.03
     -
   * - i_tot_na
     -
     - 1.795
     - 1.789
     - 1.7799
     - 1.8786
     -
   * - i_lo_na
     -
     - 1.7916
     - 1.7873
     - 1.7859
     - 1.7995
     -
   * - tcf
     -
     - 7.0545e-05
     - 7.0168e-05
     - 7.0545e-05
     - 7.0168e-05
     -
   * - tof
     -
     - 0.00012425
     - 8.3336e-05
     - 0.00013339
     - 8.396e-05
     -
   * - tp_fall_us
     -
     - 53.701
     - 13.168
     - 62.848
     - 13.792
     -
   * - ipd
     -
     - 8.6259e-13
     - 1.313e-11
     - 8.9609e-13
     - 1.4349e-11
     -
   * - vopd
     -
     - 4.0881e-08
     - 4.3265e-07
     - 7.0231e-08
     - 5.6974e-07
     -
   * - i_pd_na
     -
     - 0.00086259
     - 0.01313
     - 0.00089609
     - 0.014349
     -
   * - out_pd_v
     -
     - 4.0881e-08
     - 4.3265e-07
     - 7.0231e-08
     - 5.6974e-07
     -
   * - tup
     -
     - 0.00010493
     - 6.8047e-05
     - 0.00010274
     - 7.0482e-05
     -
   * - ist
     -
     - 1.795e-09
     - 1.7921e-09
     - 1.7808e-09
     - 1.8811e-09
     -
   * - t_start_us
     -
     - 94.93
     - 58.047
     - 92.74
     - 60.482
     -
   * - i_start_na
     -
     - 1.795
     - 1.7921
     - 1.7808
     - 1.8811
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
     - 14.2
     - 15
     - ss, 2 v, 0 c, res wcs, cap wcs, hbt wcs
     - Schematic of sg13g2_inv_1
     - ``signoff sim crossings/slcr.crossings.toml blk_hcmp_p --corner ss_cold_vb_high -j 1 --out build/crossings/blk_hcmp_p.ss_cold_vb_high``
   * - ff_hot_vb_low
     - 14.4
     - 15
     - ff, 1.6 v, 70 c, res bcs, cap bcs, hbt bcs
     - Schematic of sg13g2_inv_1
     - ``signoff sim crossings/slcr.crossings.toml blk_hcmp_p --corner ff_hot_vb_low -j 1 --out build/crossings/blk_hcmp_p.ff_hot_vb_low``
   * - ss_rc_fast
     - 14.5
     - 15
     - ss, 1.6 v, 0 c, res bcs, cap bcs, hbt wcs
     - Schematic of sg13g2_inv_1
     - ``signoff sim crossings/slcr.crossings.toml blk_hcmp_p --corner ss_rc_fast -j 1 --out build/crossings/blk_hcmp_p.ss_rc_fast``
   * - ff_rc_slow
     - 15.7
     - 17
     - ff, 2 v, 70 c, res wcs, cap wcs, hbt bcs
     - Schematic of sg13g2_inv_1
     - ``signoff sim crossings/slcr.crossings.toml blk_hcmp_p --corner ff_rc_slow -j 1 --out build/crossings/blk_hcmp_p.ff_rc_slow``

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
     - 1.8045e-06
     - 1.7996e-06
     - 2.6541e-06
     -
   * - t10b
     -
     - 2.6448e-06
     - 1.8039e-06
     - 1.7994e-06
     - 2.653e-06
     -
   * - t09
     -
     - 2.6699e-06
     - 1.8158e-06
     - 1.8201e-06
     - 2.6677e-06
     -
   * - t11
     -
     - 2.6289e-06
     - 1.7966e-06
     - 1.7863e-06
     - 2.6445e-06
     -
   * - tf10
     -
     - 2.2455e-09
     - 9.1303e-10
     - 1.9373e-09
     - 1.0488e-09
     -
   * - q_run
     -
     - 4.8319e-12
     - 4.319e-12
     - 3.5704e-12
     - 5.9291e-12
     -
   * - i_idle
     -
     - 2.8941e-12
     - 2.2002e-09
     - 2.8955e-12
     - 2.2002e-09
     -
   * - i_idle0
     -
     - 2.7504e-12
     - 2.2002e-09
     - 2.751e-12
     - 2.2002e-09
     -
   * - tes_us
     -
     - 2.6451
     - 1.8045
     - 1.7996
     - 2.6541
     -
   * - tes2_us
     -
     - 2.6448
     - 1.8039
     - 1.7994
     - 2.653
     -
   * - tes_09_us
     -
     - 2.6699
     - 1.8158
     - 1.8201
     - 2.6677
     -
   * - tes_11_us
     -
     - 2.6289
     - 1.7966
     - 1.7863
     - 2.6445
     -
   * - tes_vdep_pct
     -
     - 0.93707
     - 0.62382
     - 1.1359
     - 0.51102
     -
   * - tfall_ns
     -
     - 2.2455
     - 0.91303
     - 1.9373
     - 1.0488
     -
   * - e_run_pj
     -
     - 4.8319
     - 4.319
     - 3.5704
     - 5.9291
     -
   * - i_idle_na
     -
     - 0.0028941
     - 2.2002
     - 0.0028955
     - 2.2002
     -
   * - vref_v
     -
     - 0.61352
     - 0.61216
     - 0.61274
     - 0.61297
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
     - 60.0
     - 61
     - ss, 2 v, 0 c, res wcs, cap wcs, hbt wcs
     - Schematic of sg13g2_buf_1, dly_es, sg13g2_inv_1
     - ``signoff sim crossings/slcr.crossings.toml blk_dly_es --corner ss_cold_vb_high -j 1 --out build/crossings/blk_dly_es.ss_cold_vb_high``
   * - ff_hot_vb_low
     - 58.9
     - 60
     - ff, 1.6 v, 70 c, res bcs, cap bcs, hbt bcs
     - Schematic of sg13g2_buf_1, dly_es, sg13g2_inv_1
     - ``signoff sim crossings/slcr.crossings.toml blk_dly_es --corner ff_hot_vb_low -j 1 --out build/crossings/blk_dly_es.ff_hot_vb_low``
   * - ss_rc_fast
     - 58.1
     - 59
     - ss, 1.6 v, 0 c, res bcs, cap bcs, hbt wcs
     - Schematic of sg13g2_buf_1, dly_es, sg13g2_inv_1
     - ``signoff sim crossings/slcr.crossings.toml blk_dly_es --corner ss_rc_fast -j 1 --out build/crossings/blk_dly_es.ss_rc_fast``
   * - ff_rc_slow
     - 55.8
     - 57
     - ff, 2 v, 70 c, res wcs, cap wcs, hbt bcs
     - Schematic of sg13g2_buf_1, dly_es, sg13g2_inv_1
     - ``signoff sim crossings/slcr.crossings.toml blk_dly_es --corner ff_rc_slow -j 1 --out build/crossings/blk_dly_es.ff_rc_slow``

blk_dly_eb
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
   * - t1_x10v
     -
     - 6.0536e-07
     - 6.3936e-07
     - 6.7321e-07
     - 5.7627e-07
     -
   * - t2_x10v
     -
     - 6.0488e-07
     - 6.3933e-07
     - 6.7278e-07
     - 5.7625e-07
     -
   * - vb_x10v
     -
     - 2
     - 1.6
     - 1.6
     - 2
     -
   * - vo_x10v
     -
     - 0.99999
     - 1
     - 1
     - 0.99999
     -
   * - t1_x10l
     -
     - 9.854e-07
     - 6.3936e-07
     - 6.7321e-07
     - 9.3698e-07
     -
   * - t2_x10l
     -
     - 9.8517e-07
     - 6.3933e-07
     - 6.7278e-07
     - 9.3707e-07
     -
   * - vb_x10l
     -
     - 1.6
     - 1.6
     - 1.6
     - 1.6
     -
   * - vo_x10l
     -
     - 1
     - 1
     - 1
     - 1
     -
   * - t1_x10h
     -
     - 6.0536e-07
     - 3.9474e-07
     - 4.1566e-07
     - 5.7627e-07
     -
   * - t2_x10h
     -
     - 6.0488e-07
     - 3.9474e-07
     - 4.1525e-07
     - 5.7625e-07
     -
   * - vb_x10h
     -
     - 2
     - 2
     - 2
     - 2
     -
   * - vo_x10h
     -
     - 0.99999
     - 0.99999
     - 0.99999
     - 0.99999
     -
   * - t1_x08v
     -
     - 4.9808e-07
     - 4.1583e-07
     - 4.8326e-07
     - 4.1672e-07
     -
   * - t2_x08v
     -
     - 4.9734e-07
     - 4.158e-07
     - 4.826e-07
     - 4.1664e-07
     -
   * - vb_x08v
     -
     - 2
     - 1.6
     - 1.6
     - 2
     -
   * - vo_x08v
     -
     - 0.8
     - 0.8
     - 0.8
     - 0.79999
     -
   * - t1_x08l
     -
     - 6.87e-07
     - 4.1583e-07
     - 4.8326e-07
     - 6.0384e-07
     -
   * - t2_x08l
     -
     - 6.8608e-07
     - 4.158e-07
     - 4.826e-07
     - 6.0383e-07
     -
   * - vb_x08l
     -
     - 1.6
     - 1.6
     - 1.6
     - 1.6
     -
   * - vo_x08l
     -
     - 0.8
     - 0.8
     - 0.8
     - 0.8
     -
   * - t1_x08h
     -
     - 4.9808e-07
     - 2.8924e-07
     - 3.7305e-07
     - 4.1672e-07
     -
   * - t2_x08h
     -
     - 4.9734e-07
     - 2.8919e-07
     - 3.7241e-07
     - 4.1664e-07
     -
   * - vb_x08h
     -
     - 2
     - 2
     - 2
     - 2
     -
   * - vo_x08h
     -
     - 0.8
     - 0.79999
     - 0.79999
     - 0.79999
     -
   * - teb_us
     -
     - 0.60536
     - 0.63936
     - 0.67321
     - 0.57627
     -
   * - teb2_us
     -
     - 0.60488
     - 0.63933
     - 0.67278
     - 0.57625
     -
   * - vt_product_vus
     -
     - 0.60537
     - 0.38362
     - 0.40392
     - 0.57627
     -
   * - vt2_product_vus
     -
     - 0.60488
     - 0.3836
     - 0.40367
     - 0.57625
     -
   * - vt_10_16_vus
     -
     - 0.59124
     - 0.38362
     - 0.40392
     - 0.56219
     -
   * - vt_10_20_vus
     -
     - 0.60537
     - 0.39474
     - 0.41566
     - 0.57627
     -
   * - vt_08_vus
     -
     - 0.59769
     - 0.33267
     - 0.3866
     - 0.50006
     -
   * - vt_08_16_vus
     -
     - 0.5496
     - 0.33267
     - 0.3866
     - 0.48308
     -
   * - vt_08_20_vus
     -
     - 0.59769
     - 0.34709
     - 0.44766
     - 0.50006
     -
   * - vt2_08_20_vus
     -
     - 0.5968
     - 0.34703
     - 0.44689
     - 0.49997
     -
   * - ipk_ma
     -
     - 6.0537
     - 3.8362
     - 4.0392
     - 5.7627
     -
   * - ipk_10_16_ma
     -
     - 5.9124
     - 3.8362
     - 4.0392
     - 5.6219
     -
   * - ipk_10_20_ma
     -
     - 6.0537
     - 3.9474
     - 4.1566
     - 5.7627
     -
   * - ipk_08_ma
     -
     - 5.9769
     - 3.3267
     - 3.866
     - 5.0006
     -
   * - ipk_08_16_ma
     -
     - 5.496
     - 3.3267
     - 3.866
     - 4.8308
     -
   * - ipk_08_20_ma
     -
     - 5.9769
     - 3.4709
     - 4.4766
     - 5.0006
     -
   * - tf
     -
     - 2.229e-09
     - 9.0955e-10
     - 1.9234e-09
     - 1.0441e-09
     -
   * - qb
     -
     - 1.0814e-12
     - 7.5908e-13
     - 7.4887e-13
     - 1.1561e-12
     -
   * - qo
     -
     - 1.5651e-12
     - 1.3164e-12
     - 1.2276e-12
     - 1.659e-12
     -
   * - ib_idle
     -
     - 1.4813e-14
     - 5.4385e-11
     - 1.3036e-14
     - 6.0429e-11
     -
   * - io_idle
     -
     - 6.932e-12
     - 3.7484e-09
     - 6.9193e-12
     - 3.7484e-09
     -
   * - tfall_ns
     -
     - 2.229
     - 0.90955
     - 1.9234
     - 1.0441
     -
   * - i_run_ua
     -
     - 8.8217
     - 6.9181
     - 6.5882
     - 9.3835
     -
   * - i_idle_na
     -
     - 0.0069468
     - 3.8028
     - 0.0069324
     - 3.8088
     -
   * - lv_peak_v
     -
     - 1.0668
     - 1.0532
     - 1.0805
     - 1.0458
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
     - 47.5
     - 49
     - ss, 2 v, 0 c, res wcs, cap wcs, hbt wcs
     - Schematic of sg13g2_buf_1, dly_eb, sg13g2_inv_1
     - ``signoff sim crossings/slcr.crossings.toml blk_dly_eb --corner ss_cold_vb_high -j 1 --out build/crossings/blk_dly_eb.ss_cold_vb_high``
   * - ff_hot_vb_low
     - 46.8
     - 48
     - ff, 1.6 v, 70 c, res bcs, cap bcs, hbt bcs
     - Schematic of sg13g2_buf_1, dly_eb, sg13g2_inv_1
     - ``signoff sim crossings/slcr.crossings.toml blk_dly_eb --corner ff_hot_vb_low -j 1 --out build/crossings/blk_dly_eb.ff_hot_vb_low``
   * - ss_rc_fast
     - 50.7
     - 52
     - ss, 1.6 v, 0 c, res bcs, cap bcs, hbt wcs
     - Schematic of sg13g2_buf_1, dly_eb, sg13g2_inv_1
     - ``signoff sim crossings/slcr.crossings.toml blk_dly_eb --corner ss_rc_fast -j 1 --out build/crossings/blk_dly_eb.ss_rc_fast``
   * - ff_rc_slow
     - 49.4
     - 51
     - ff, 2 v, 70 c, res wcs, cap wcs, hbt bcs
     - Schematic of sg13g2_buf_1, dly_eb, sg13g2_inv_1
     - ``signoff sim crossings/slcr.crossings.toml blk_dly_eb --corner ff_rc_slow -j 1 --out build/crossings/blk_dly_eb.ff_rc_slow``

blk_dly_hold
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - limits
     - ss_cold_vb_high
     - ff_hot_vb_low
     - ss_rc_fast
     - ff_rc_slow
     - worst
   * - th1
     -
     - 6.5846e-05
     - 3.543e-05
     - 5.3931e-05
     - 4.3248e-05
     -
   * - trs
     -
     - 4.422e-08
     - 1.6466e-08
     - 3.6454e-08
     - 1.992e-08
     -
   * - th2
     -
     - 6.5846e-05
     - 3.543e-05
     - 5.393e-05
     - 4.3248e-05
     -
   * - tlr
     -
     - 6.6808e-05
     - 3.6404e-05
     - 5.4909e-05
     - 4.4204e-05
     -
   * - rr
     -
     - 1.0877e-08
     - 2.6624e-06
     - 1.0877e-08
     - 2.6624e-06
     -
   * - rq
     -
     - 6.7823e-09
     - 2.8036e-06
     - 6.7823e-09
     - 2.8036e-06
     -
   * - d0
     -
     - 2.3577e-06
     - 5.5214e-06
     - 2.4821e-06
     - 5.2665e-06
     -
   * - iw
     -
     - 4.0005e-08
     - 1.0659e-07
     - 4.0012e-08
     - 4.5256e-08
     -
   * - i0
     -
     - 5.7773e-11
     - 2.6879e-09
     - 4.8898e-11
     - 2.6963e-09
     -
   * - loop_hold_us
     -
     - 65.808
     - 35.404
     - 53.909
     - 43.204
     -
   * - loop_rerise_v
     -
     - 1.0877e-08
     - 2.8036e-06
     - 1.0877e-08
     - 2.8036e-06
     -
   * - t_hold_us
     -
     - 65.846
     - 35.43
     - 53.931
     - 43.248
     -
   * - t_reset_us
     -
     - 0.04422
     - 0.016466
     - 0.036454
     - 0.01992
     -
   * - t_hold2_us
     -
     - 65.846
     - 35.431
     - 53.93
     - 43.248
     -
   * - done_ib0_v
     -
     - 2.3577e-06
     - 5.5214e-06
     - 2.4821e-06
     - 5.2665e-06
     -
   * - i_wait_na
     -
     - 40.005
     - 106.59
     - 40.012
     - 45.256
     -
   * - i_off_na
     -
     - 0.057773
     - 2.6879
     - 0.048898
     - 2.6963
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
     - 4.4
     - 5
     - ss, 2 v, 0 c, res wcs, cap wcs, hbt wcs
     - Schematic of sg13g2_nor3_1, sg13g2_nor2_1, dly_hold, sg13g2_buf_1, sg13g2_inv_1
     - ``signoff sim crossings/slcr.crossings.toml blk_dly_hold --corner ss_cold_vb_high -j 1 --out build/crossings/blk_dly_hold.ss_cold_vb_high``
   * - ff_hot_vb_low
     - 4.4
     - 6
     - ff, 1.6 v, 70 c, res bcs, cap bcs, hbt bcs
     - Schematic of sg13g2_nor3_1, sg13g2_nor2_1, dly_hold, sg13g2_buf_1, sg13g2_inv_1
     - ``signoff sim crossings/slcr.crossings.toml blk_dly_hold --corner ff_hot_vb_low -j 1 --out build/crossings/blk_dly_hold.ff_hot_vb_low``
   * - ss_rc_fast
     - 4.4
     - 5
     - ss, 1.6 v, 0 c, res bcs, cap bcs, hbt wcs
     - Schematic of sg13g2_nor3_1, sg13g2_nor2_1, dly_hold, sg13g2_buf_1, sg13g2_inv_1
     - ``signoff sim crossings/slcr.crossings.toml blk_dly_hold --corner ss_rc_fast -j 1 --out build/crossings/blk_dly_hold.ss_rc_fast``
   * - ff_rc_slow
     - 4.6
     - 6
     - ff, 2 v, 70 c, res wcs, cap wcs, hbt bcs
     - Schematic of sg13g2_nor3_1, sg13g2_nor2_1, dly_hold, sg13g2_buf_1, sg13g2_inv_1
     - ``signoff sim crossings/slcr.crossings.toml blk_dly_hold --corner ff_rc_slow -j 1 --out build/crossings/blk_dly_hold.ff_rc_slow``

blk_zcd
~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - limits
     - ss_cold_vb_high
     - ff_hot_vb_low
     - ss_rc_fast
     - ff_rc_slow
     - worst
   * - t_hs
     -
     - 1.9799e-05
     - 1.7485e-05
     - 1.983e-05
     - 1.6923e-05
     -
   * - t_hf
     -
     - 2.5699e-06
     - 2.4741e-06
     - 2.584e-06
     - 2.4662e-06
     -
   * - t_bs
     -
     - 2.3542e-05
     - 2.3356e-05
     - 2.394e-05
     - 2.2897e-05
     -
   * - t_bf
     -
     - 2.5838e-06
     - 2.5603e-06
     - 2.5841e-06
     - 2.555e-06
     -
   * - trip_h_slow_mv
     -
     - 2.2008
     - 4.5148
     - 2.1703
     - 5.0772
     -
   * - trip_h_fast_mv
     -
     - 0.052761
     - 3.4055
     - -0.44127
     - 3.6844
     -
   * - trip_b_slow_mv
     -
     - 3.4582
     - 3.6445
     - 3.06
     - 4.1028
     -
   * - trip_b_fast_mv
     -
     - 1.6499
     - 2.5897
     - 1.6354
     - 2.7987
     -
   * - i_en_ua
     -
     - -2.1326e-05
     - -5.4128e-05
     - -2.8336e-05
     - -3.8476e-05
     -
   * - i_off_na
     -
     - -1.6081e-10
     - -1.1307e-07
     - -1.6081e-10
     - -1.1307e-07
     -
   * - i_vin_off_na
     -
     - 1.5605e-05
     - 0.15169
     - 1.5663e-05
     - 0.15169
     -
   * - Stack
     -
     - 0
     - 0
     - 0
     - 0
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
     - 114.0
     - 116
     - ss, 2 v, 0 c, res wcs, cap wcs, hbt wcs
     - Schematic of sg13g2_inv_1, zcd
     - ``signoff sim crossings/slcr.crossings.toml blk_zcd --corner ss_cold_vb_high -j 1 --out build/crossings/blk_zcd.ss_cold_vb_high``
   * - ff_hot_vb_low
     - 117.3
     - 119
     - ff, 1.6 v, 70 c, res bcs, cap bcs, hbt bcs
     - Schematic of sg13g2_inv_1, zcd
     - ``signoff sim crossings/slcr.crossings.toml blk_zcd --corner ff_hot_vb_low -j 1 --out build/crossings/blk_zcd.ff_hot_vb_low``
   * - ss_rc_fast
     - 116.1
     - 118
     - ss, 1.6 v, 0 c, res bcs, cap bcs, hbt wcs
     - Schematic of sg13g2_inv_1, zcd
     - ``signoff sim crossings/slcr.crossings.toml blk_zcd --corner ss_rc_fast -j 1 --out build/crossings/blk_zcd.ss_rc_fast``
   * - ff_rc_slow
     - 120.3
     - 122
     - ff, 2 v, 70 c, res wcs, cap wcs, hbt bcs
     - Schematic of sg13g2_inv_1, zcd
     - ``signoff sim crossings/slcr.crossings.toml blk_zcd --corner ff_rc_slow -j 1 --out build/crossings/blk_zcd.ff_rc_slow``

blk_drv
~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - limits
     - ss_cold_vb_high
     - ff_hot_vb_low
     - ss_rc_fast
     - ff_rc_slow
     - worst
   * - vm0
     -
     - 2
     - 1.6
     - 1.6
     - 2
     -
   * - t_mi_on
     -
     - 1.881e-09
     - 1.7122e-09
     - 2.371e-09
     - 1.4056e-09
     -
   * - t_mi_off
     -
     - 2.0481e-09
     - 1.8009e-09
     - 2.4022e-09
     - 1.494e-09
     -
   * - t_moi_on
     -
     - 1.7343e-09
     - 1.4877e-09
     - 2.093e-09
     - 1.2348e-09
     -
   * - t_moi_off
     -
     - 2.0732e-09
     - 1.9754e-09
     - 2.6347e-09
     - 1.5149e-09
     -
   * - t_mgb_on
     -
     - 2.1302e-09
     - 2.0994e-09
     - 2.7031e-09
     - 1.7308e-09
     -
   * - t_mgb_off
     -
     - 2.4855e-09
     - 2.3784e-09
     - 3.1148e-09
     - 1.8974e-09
     -
   * - t_mb_on
     -
     - 1.7392e-09
     - 1.6002e-09
     - 2.0947e-09
     - 1.3419e-09
     -
   * - t_mb_off
     -
     - 2.4837e-09
     - 2.2085e-09
     - 3.0758e-09
     - 1.7862e-09
     -
   * - t_mob_on
     -
     - 1.713e-09
     - 1.5372e-09
     - 2.1136e-09
     - 1.2469e-09
     -
   * - t_mob_off
     -
     - 2.5652e-09
     - 2.6666e-09
     - 3.3139e-09
     - 2.0173e-09
     -
   * - t_md_on
     -
     - 1.218e-09
     - 9.5355e-10
     - 1.3949e-09
     - 8.3884e-10
     -
   * - t_md_off
     -
     - 1.2532e-09
     - 8.5607e-10
     - 1.342e-09
     - 7.8817e-10
     -
   * - t_ls_rise
     -
     - 3.6827e-09
     - 1.0514e-09
     - 3.7116e-09
     - 1.0667e-09
     -
   * - t_ls_fall
     -
     - 3.0959e-09
     - 8.8143e-10
     - 3.0335e-09
     - 8.9798e-10
     -
   * - a1
     -
     - 1.2036e-06
     - 1.2034e-06
     - 1.2042e-06
     - 1.2029e-06
     -
   * - b1
     -
     - 1.2051e-06
     - 1.2054e-06
     - 1.2067e-06
     - 1.2045e-06
     -
   * - a2
     -
     - 1.6033e-06
     - 1.6033e-06
     - 1.6041e-06
     - 1.6026e-06
     -
   * - b2
     -
     - 1.6045e-06
     - 1.6047e-06
     - 1.6058e-06
     - 1.6036e-06
     -
   * - a3
     -
     - 5.2037e-06
     - 5.2033e-06
     - 5.2043e-06
     - 5.2029e-06
     -
   * - b3
     -
     - 5.2044e-06
     - 5.2042e-06
     - 5.2055e-06
     - 5.2034e-06
     -
   * - a4
     -
     - 5.6036e-06
     - 5.6034e-06
     - 5.6042e-06
     - 5.6029e-06
     -
   * - b4
     -
     - 5.6048e-06
     - 5.6049e-06
     - 5.6062e-06
     - 5.6039e-06
     -
   * - t_turn
     -
     - 4.1435e-09
     - 4.464e-09
     - 5.5656e-09
     - 3.4332e-09
     -
   * - t_mgb_ho
     -
     - 3.8264e-09
     - 3.8517e-09
     - 4.9649e-09
     - 3.0359e-09
     -
   * - t_mob_ho
     -
     - 4.1463e-09
     - 4.4633e-09
     - 5.6651e-09
     - 3.3875e-09
     -
   * - c1
     -
     - 4.0031e-06
     - 4.0027e-06
     - 4.0035e-06
     - 4.0024e-06
     -
   * - d1
     -
     - 4.0061e-06
     - 4.0041e-06
     - 4.0065e-06
     - 4.0038e-06
     -
   * - c2
     -
     - 6.4028e-06
     - 6.4026e-06
     - 6.4034e-06
     - 6.4021e-06
     -
   * - d2
     -
     - 6.4056e-06
     - 6.4042e-06
     - 6.4063e-06
     - 6.4036e-06
     -
   * - e1
     -
     - 4.028e-07
     - 4.0246e-07
     - 4.0329e-07
     - 4.0215e-07
     -
   * - f1
     -
     - 4.0353e-07
     - 4.0291e-07
     - 4.0414e-07
     - 4.0251e-07
     -
   * - sx
     -
     - 1.324e-10, 1.8626e-10, 1.3885e-10, 1.2527e-10, 8.681e-11, 1.0776e-10, 1.1027e-10, 1.239e-10, 1.7507e-10
     - 2.4982e-09, 2.9913e-09, 3.3144e-09, 3.706e-09, 3.5667e-09, 3.7668e-09, 3.0975e-09, 3.4751e-09, 3.0459e-09
     - 1.3594e-10, 1.8754e-10, 1.1851e-10, 1.276e-10, 8.7765e-11, 1.0733e-10, 1.1236e-10, 1.0425e-10, 1.8074e-10
     - 2.669e-09, 3.1598e-09, 3.483e-09, 3.8958e-09, 3.7556e-09, 3.9644e-09, 3.2578e-09, 3.6532e-09, 3.2176e-09
     -
   * - e_cyc
     -
     - 1.5487e-11
     - 1.066e-11
     - 9.2718e-12
     - 1.7586e-11
     -
   * - tpd_mi_on_ns
     -
     - 1.881
     - 1.7122
     - 2.371
     - 1.4056
     -
   * - tpd_mi_off_ns
     -
     - 2.0481
     - 1.8009
     - 2.4021
     - 1.494
     -
   * - tpd_moi_on_ns
     -
     - 1.7343
     - 1.4877
     - 2.093
     - 1.2348
     -
   * - tpd_moi_off_ns
     -
     - 2.0732
     - 1.9754
     - 2.6347
     - 1.5149
     -
   * - tpd_mgb_on_ns
     -
     - 2.1302
     - 2.0994
     - 2.7031
     - 1.7308
     -
   * - tpd_mgb_off_ns
     -
     - 2.4855
     - 2.3784
     - 3.1148
     - 1.8974
     -
   * - tpd_mb_on_ns
     -
     - 1.7392
     - 1.6002
     - 2.0947
     - 1.3419
     -
   * - tpd_mb_off_ns
     -
     - 2.4837
     - 2.2085
     - 3.0758
     - 1.7862
     -
   * - tpd_mob_on_ns
     -
     - 1.713
     - 1.5372
     - 2.1136
     - 1.2469
     -
   * - tpd_mob_off_ns
     -
     - 2.5652
     - 2.6666
     - 3.3139
     - 2.0173
     -
   * - tpd_md_on_ns
     -
     - 1.218
     - 0.95355
     - 1.3949
     - 0.83884
     -
   * - tpd_md_off_ns
     -
     - 1.2532
     - 0.85607
     - 1.342
     - 0.78817
     -
   * - dead_mgb_mb_ns
     -
     - 1.179
     - 1.522
     - 1.97
     - 0.978
     -
   * - dead_mb_mgb_ns
     -
     - 0.719
     - 0.945
     - 1.284
     - 0.539
     -
   * - dead_mgb_mob_ns
     -
     - 1.523
     - 2.094
     - 2.486
     - 1.59
     -
   * - dead_mob_mgb_ns
     -
     - 1.167
     - 1.452
     - 1.754
     - 1.043
     -
   * - turn_ns
     -
     - 4.1435
     - 4.464
     - 5.5656
     - 3.4332
     -
   * - tpd_mgb_ho_ns
     -
     - 3.8264
     - 3.8517
     - 4.9649
     - 3.0359
     -
   * - tpd_mob_ho_ns
     -
     - 4.1463
     - 4.4633
     - 5.6651
     - 3.3875
     -
   * - lsu_rise_ns
     -
     - 3.6827
     - 1.0514
     - 3.7116
     - 1.0667
     -
   * - lsu_fall_ns
     -
     - 3.0959
     - 0.88143
     - 3.0335
     - 0.89798
     -
   * - lsu_delay_ns
     -
     - 3.6827
     - 1.0514
     - 3.7116
     - 1.0667
     -
   * - e_cycle_pj
     -
     - 15.487
     - 10.66
     - 9.2718
     - 17.586
     -
   * - lv_peak_v
     -
     - 1.0438
     - 1.0391
     - 1.045
     - 1.0382
     -
   * - mi_on_ok
     -
     - 1
     - 1
     - 1
     - 1
     -
   * - moi_on_ok
     -
     - 1
     - 1
     - 1
     - 1
     -
   * - sense_mi_ns
     -
     - 3.019
     - 1.425
     - 3.02
     - 1.408
     -
   * - sense_moi_ns
     -
     - 2.777
     - 1.548
     - 2.969
     - 1.456
     -
   * - gate_mi_ns
     -
     - 0.7305
     - 0.4537
     - 0.8432
     - 0.354
     -
   * - i_off_na
     -
     - 0.1324
     - 2.4982
     - 0.13594
     - 2.669
     -
   * - i_mi_na
     -
     - 0.18626
     - 2.9913
     - 0.18754
     - 3.1598
     -
   * - i_mi_mgb_na
     -
     - 0.13885
     - 3.3144
     - 0.11851
     - 3.483
     -
   * - i_mi_mob_na
     -
     - 0.12527
     - 3.706
     - 0.1276
     - 3.8958
     -
   * - i_mi_mb_na
     -
     - 0.08681
     - 3.5667
     - 0.087765
     - 3.7556
     -
   * - i_moi_mb_na
     -
     - 0.10776
     - 3.7668
     - 0.10733
     - 3.9644
     -
   * - i_moi_na
     -
     - 0.11027
     - 3.0975
     - 0.11236
     - 3.2578
     -
   * - i_moi_mgb_na
     -
     - 0.1239
     - 3.4751
     - 0.10425
     - 3.6532
     -
   * - i_md_na
     -
     - 0.17507
     - 3.0459
     - 0.18074
     - 3.2176
     -
   * - i_static_na
     -
     - 0.18626
     - 3.7668
     - 0.18754
     - 3.9644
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
     - 35.4
     - 37
     - ss, 2 v, 0 c, res wcs, cap wcs, hbt wcs
     - Schematic of sg13g2_buf_1, drv, pwr, sg13g2_inv_1
     - ``signoff sim crossings/slcr.crossings.toml blk_drv --corner ss_cold_vb_high -j 1 --out build/crossings/blk_drv.ss_cold_vb_high``
   * - ff_hot_vb_low
     - 29.1
     - 31
     - ff, 1.6 v, 70 c, res bcs, cap bcs, hbt bcs
     - Schematic of sg13g2_buf_1, drv, pwr, sg13g2_inv_1
     - ``signoff sim crossings/slcr.crossings.toml blk_drv --corner ff_hot_vb_low -j 1 --out build/crossings/blk_drv.ff_hot_vb_low``
   * - ss_rc_fast
     - 30.1
     - 31
     - ss, 1.6 v, 0 c, res bcs, cap bcs, hbt wcs
     - Schematic of sg13g2_buf_1, drv, pwr, sg13g2_inv_1
     - ``signoff sim crossings/slcr.crossings.toml blk_drv --corner ss_rc_fast -j 1 --out build/crossings/blk_drv.ss_rc_fast``
   * - ff_rc_slow
     - 28.0
     - 29
     - ff, 2 v, 70 c, res wcs, cap wcs, hbt bcs
     - Schematic of sg13g2_buf_1, drv, pwr, sg13g2_inv_1
     - ``signoff sim crossings/slcr.crossings.toml blk_drv --corner ff_rc_slow -j 1 --out build/crossings/blk_drv.ff_rc_slow``

wake, vo0 = 0.8
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - limits
     - ss_cold_vb_high
     - ff_hot_vb_low
     - ss_rc_fast
     - ff_rc_slow
     - worst
   * - bias_ok_us
     -
     - missing
     - 61.524
     - 174.65
     - 52.295
     -
   * - settled
     -
     - missing
     - 1
     - 1
     - 1
     -
   * - t_window_us
     - at most 1000 us (wake; at vo0 0.8, 1); at most 1000 us (wake_charged_cin; at vo0 0.8, 1; at vs 0.5; tt, ss_cold only, not applied here)
     - missing
     - 69.666
     - 184.15
     - 57.642
     - 184.15
   * - vo_peak_v
     -
     - missing
     - 1.008
     - 1.015
     - 1.0137
     -
   * - lv_peak_v
     -
     - missing
     - 1.1059
     - 1.0893
     - 1.1218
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
     - missing
     - 291
     - ss, 2 v, 0 c, res wcs, cap wcs, hbt wcs
     - Schematic of vmax_sel, dly_es, dly_hold, dly_eb, zcd and 18 more
     - ``signoff sim crossings/slcr.crossings.toml wake --corner ss_cold_vb_high --at vo0=0.8 -j 1 --out build/crossings/wake.ss_cold_vb_high.vo0_0.8``
   * - ff_hot_vb_low
     - 865.8
     - 870
     - ff, 1.6 v, 70 c, res bcs, cap bcs, hbt bcs
     - Schematic of vmax_sel, dly_es, dly_hold, dly_eb, zcd and 18 more
     - ``signoff sim crossings/slcr.crossings.toml wake --corner ff_hot_vb_low --at vo0=0.8 -j 1 --out build/crossings/wake.ff_hot_vb_low.vo0_0.8``
   * - ss_rc_fast
     - 866.7
     - 872
     - ss, 1.6 v, 0 c, res bcs, cap bcs, hbt wcs
     - Schematic of vmax_sel, dly_es, dly_hold, dly_eb, zcd and 18 more
     - ``signoff sim crossings/slcr.crossings.toml wake --corner ss_rc_fast --at vo0=0.8 -j 1 --out build/crossings/wake.ss_rc_fast.vo0_0.8``
   * - ff_rc_slow
     - 649.6
     - 655
     - ff, 2 v, 70 c, res wcs, cap wcs, hbt bcs
     - Schematic of vmax_sel, dly_es, dly_hold, dly_eb, zcd and 18 more
     - ``signoff sim crossings/slcr.crossings.toml wake --corner ff_rc_slow --at vo0=0.8 -j 1 --out build/crossings/wake.ff_rc_slow.vo0_0.8``

wake, vo0 = 1.0
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - limits
     - ss_cold_vb_high
     - ff_hot_vb_low
     - ss_rc_fast
     - ff_rc_slow
     - worst
   * - bias_ok_us
     -
     - 158.59
     - 60.936
     - 172.17
     - 51.821
     -
   * - settled
     -
     - 1
     - 1
     - 1
     - 1
     -
   * - t_window_us
     - at most 1000 us (wake; at vo0 0.8, 1); at most 1000 us (wake_charged_cin; at vo0 0.8, 1; at vs 0.5; tt, ss_cold only, not applied here)
     - 158.59
     - 60.936
     - 172.17
     - 51.821
     - 172.17
   * - vo_peak_v
     -
     - 1
     - 0.99997
     - 1
     - 0.99997
     -
   * - lv_peak_v
     -
     - 1.0416
     - 1.0413
     - 1.0425
     - 1.0404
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
     - 167.0
     - 171
     - ss, 2 v, 0 c, res wcs, cap wcs, hbt wcs
     - Schematic of vmax_sel, dly_es, dly_hold, dly_eb, zcd and 18 more
     - ``signoff sim crossings/slcr.crossings.toml wake --corner ss_cold_vb_high --at vo0=1.0 -j 1 --out build/crossings/wake.ss_cold_vb_high.vo0_1.0``
   * - ff_hot_vb_low
     - 334.8
     - 340
     - ff, 1.6 v, 70 c, res bcs, cap bcs, hbt bcs
     - Schematic of vmax_sel, dly_es, dly_hold, dly_eb, zcd and 18 more
     - ``signoff sim crossings/slcr.crossings.toml wake --corner ff_hot_vb_low --at vo0=1.0 -j 1 --out build/crossings/wake.ff_hot_vb_low.vo0_1.0``
   * - ss_rc_fast
     - 158.8
     - 163
     - ss, 1.6 v, 0 c, res bcs, cap bcs, hbt wcs
     - Schematic of vmax_sel, dly_es, dly_hold, dly_eb, zcd and 18 more
     - ``signoff sim crossings/slcr.crossings.toml wake --corner ss_rc_fast --at vo0=1.0 -j 1 --out build/crossings/wake.ss_rc_fast.vo0_1.0``
   * - ff_rc_slow
     - 181.7
     - 186
     - ff, 2 v, 70 c, res wcs, cap wcs, hbt bcs
     - Schematic of vmax_sel, dly_es, dly_hold, dly_eb, zcd and 18 more
     - ``signoff sim crossings/slcr.crossings.toml wake --corner ff_rc_slow --at vo0=1.0 -j 1 --out build/crossings/wake.ff_rc_slow.vo0_1.0``

load_step
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - limits
     - ss_cold_vb_high
     - ff_hot_vb_low
     - ss_rc_fast
     - ff_rc_slow
     - worst
   * - t_step_s
     -
     - missing
     - 0.0003
     - missing
     - 0.0003
     -
   * - t_fall_s
     -
     - missing
     - 0.000335
     - missing
     - 0.000335
     -
   * - bias_ok_us
     -
     - missing
     - 81.022
     - missing
     - 71.927
     -
   * - settled
     -
     - missing
     - 1
     - missing
     - 1
     -
   * - tr_rise_us
     - at most 25 us (tr_rise); at most 15 us (tr_rise_stretch; stretch)
     - missing
     - 9.5835
     - missing
     - 9.1627
     - 9.5835
   * - vo_under_mv
     - at most 150 mV (vo_undershoot)
     - missing
     - 52.772
     - missing
     - 50.856
     - 52.772
   * - vo_over_mv
     - at most 150 mV (vo_overshoot)
     - missing
     - 5.1937
     - missing
     - 11.666
     - 11.666
   * - vo_cycle_min_v
     -
     - missing
     - 0.95007
     - missing
     - 0.95001
     -
   * - assist_cycles
     -
     - missing
     - 4
     - missing
     - 4
     -
   * - t_high_after_fall_us
     -
     - missing
     - 0
     - missing
     - 0
     -
   * - vmax_margin_v
     -
     - missing
     - 0.52877
     - missing
     - 0.90136
     -
   * - burst_points_per_us
     -
     - missing
     - 671.83
     - missing
     - 484.8
     -
   * - lv_peak_v
     -
     - missing
     - 1.1121
     - missing
     - 1.1302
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
     - 930.8
     - 936
     - ss, 2 v, 0 c, res wcs, cap wcs, hbt wcs
     - Schematic of vmax_sel, dly_es, dly_hold, dly_eb, zcd and 18 more
     - ``signoff sim crossings/slcr.crossings.toml load_step --corner ss_cold_vb_high -j 1 --out build/crossings/load_step.ss_cold_vb_high``
   * - ff_hot_vb_low
     - 1269.9
     - 1276
     - ff, 1.6 v, 70 c, res bcs, cap bcs, hbt bcs
     - Schematic of vmax_sel, dly_es, dly_hold, dly_eb, zcd and 18 more
     - ``signoff sim crossings/slcr.crossings.toml load_step --corner ff_hot_vb_low -j 1 --out build/crossings/load_step.ff_hot_vb_low``
   * - ss_rc_fast
     - 1459.4
     - 1465
     - ss, 1.6 v, 0 c, res bcs, cap bcs, hbt wcs
     - Schematic of vmax_sel, dly_es, dly_hold, dly_eb, zcd and 18 more
     - ``signoff sim crossings/slcr.crossings.toml load_step --corner ss_rc_fast -j 1 --out build/crossings/load_step.ss_rc_fast``
   * - ff_rc_slow
     - 864.3
     - 870
     - ff, 2 v, 70 c, res wcs, cap wcs, hbt bcs
     - Schematic of vmax_sel, dly_es, dly_hold, dly_eb, zcd and 18 more
     - ``signoff sim crossings/slcr.crossings.toml load_step --corner ff_rc_slow -j 1 --out build/crossings/load_step.ff_rc_slow``

What failed
-----------

- blk_vmax_sel at ss_cold_vb_high: signoff sim exited with status 1: blk_vmax_sel ss_cold_vb_high: the measure tback, vbb, vob found nothing, and other figures rest on it; see build/crossings/blk_vmax_sel.ss_cold_vb_high/spec/blk_vmax_sel/ss_cold_vb_high/run.log
- blk_vmax_sel at ss_cold_vb_high: ngspice error: Error: measure  tback  when(WHEN) : out of interval
- blk_vmax_sel at ss_cold_vb_high: measure failed: meas tran tback when v(xdut.gate)=0.5 rise=1 failed!
- blk_vmax_sel at ss_cold_vb_high: ngspice error: Error: measure  vbb  find(FIND) : bad syntax of WHEN
- blk_vmax_sel at ss_cold_vb_high: measure failed: meas tran vbb find v(vbatc) at=tback failed!
- blk_vmax_sel at ss_cold_vb_high: ngspice error: Error: measure  vob  find(FIND) : bad syntax of WHEN
- blk_vmax_sel at ss_cold_vb_high: measure failed: meas tran vob find v(voutc) at=tback failed!
- blk_vmax_sel at ss_cold_vb_high: and 1 more lines of the same kind
- blk_vmax_sel at ss_cold_vb_high: figure cpu_s missing
- blk_vmax_sel at ss_rc_fast: signoff sim exited with status 1: blk_vmax_sel ss_rc_fast: the measure tback, vbb, vob found nothing, and other figures rest on it; see build/crossings/blk_vmax_sel.ss_rc_fast/spec/blk_vmax_sel/ss_rc_fast/run.log
- blk_vmax_sel at ss_rc_fast: ngspice error: Error: measure  tback  when(WHEN) : out of interval
- blk_vmax_sel at ss_rc_fast: measure failed: meas tran tback when v(xdut.gate)=0.5 rise=1 failed!
- blk_vmax_sel at ss_rc_fast: ngspice error: Error: measure  vbb  find(FIND) : bad syntax of WHEN
- blk_vmax_sel at ss_rc_fast: measure failed: meas tran vbb find v(vbatc) at=tback failed!
- blk_vmax_sel at ss_rc_fast: ngspice error: Error: measure  vob  find(FIND) : bad syntax of WHEN
- blk_vmax_sel at ss_rc_fast: measure failed: meas tran vob find v(voutc) at=tback failed!
- blk_vmax_sel at ss_rc_fast: and 1 more lines of the same kind
- blk_vmax_sel at ss_rc_fast: figure cpu_s missing
- wake at ss_cold_vb_high vo0 0.8: signoff sim exited with status 1: wake ss_cold_vb_high vo0=0.8: the post of bench wake exited with 1: measure.py wake: cannot read /work/main/build/crossings/wake.ss_cold_vb_high.vo0_0.8/spec/wake/ss_cold_vb_high_vo0_0.8/wake.raw: [Errno 2] No such file or directory: '/work/main/build/crossings/wake.ss_cold_vb_high.vo0_0.8/spec/wake/ss_cold_vb_high_vo0_0.8/wake.raw'; see build/crossings/wake.ss_cold_vb_high.vo0_0.8/spec/wake/ss_co
- wake at ss_cold_vb_high vo0 0.8: no figure printed ('name = number')
- wake at ss_cold_vb_high vo0 0.8: figure t_window_us missing (rows wake)
- wake at ss_cold_vb_high vo0 0.8: figure cpu_s missing
- load_step at ss_cold_vb_high: signoff sim exited with status 1: load_step ss_cold_vb_high: ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.00040407, timestep = 1.25e-19: trouble with node "xdut.vmax", run simulation(s) aborted and 1 more; see build/crossings/load_step.ss_cold_vb_high/spec/load_step/ss_cold_vb_high/run.log
- load_step at ss_cold_vb_high: ngspice stopped: doAnalyses: TRAN:  Timestep too small; time = 0.00040407, timestep = 1.25e-19: trouble with node "xdut.vmax"
- load_step at ss_cold_vb_high: ngspice stopped: run simulation(s) aborted
- load_step at ss_cold_vb_high: ngspice error: Error: incomplete or empty netlist
- load_step at ss_cold_vb_high: figure tr_rise_us missing (rows tr_rise, tr_rise_stretch)
- load_step at ss_cold_vb_high: figure vo_under_mv missing (rows vo_undershoot)
- load_step at ss_cold_vb_high: figure vo_over_mv missing (rows vo_overshoot)
- load_step at ss_rc_fast: signoff sim exited with status 1: load_step ss_rc_fast: ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.00039316, timestep = 1.25e-19: trouble with node "xdut.vmax", run simulation(s) aborted and 1 more; see build/crossings/load_step.ss_rc_fast/spec/load_step/ss_rc_fast/run.log
- load_step at ss_rc_fast: ngspice stopped: doAnalyses: TRAN:  Timestep too small; time = 0.00039316, timestep = 1.25e-19: trouble with node "xdut.vmax"
- load_step at ss_rc_fast: ngspice stopped: run simulation(s) aborted
- load_step at ss_rc_fast: ngspice error: Error: incomplete or empty netlist
- load_step at ss_rc_fast: figure tr_rise_us missing (rows tr_rise, tr_rise_stretch)
- load_step at ss_rc_fast: figure vo_under_mv missing (rows vo_undershoot)
- load_step at ss_rc_fast: figure vo_over_mv missing (rows vo_overshoot)
