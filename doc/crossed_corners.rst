Crossed corners
===============

The locked corners move process, supply, temperature and the passives together. The
crossed corners below move them against each other, so that a block that leans on one
of them tracking another shows up. They are not part of sign-off and change no limit.
Each crossed corner is compared with the same bench at the locked corner nearest it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - rscale, cscale
     - Compared with
   * - x_ss_cold_r08
     - ss
     - 0.665
     - -40
     - 0.8, 0.8
     - ss_cold
   * - x_ss_hot_r08
     - ss
     - 0.665
     - 125
     - 0.8, 0.8
     - ss_hot
   * - x_ff_hot_lowv
     - ff
     - 0.665
     - 125
     - 0.8, 0.8
     - ff_hot
   * - x_ff_hot_r12
     - ff
     - 0.735
     - 125
     - 1.2, 1.2
     - ff_hot
   * - x_ff_cold_r12
     - ff
     - 0.735
     - -40
     - 1.2, 1.2
     - ff_cold

The tables were made by ``scripts/crossed.py`` on 2026-12-22. It runs the shortest bench of each
block once at each corner of the table above and at the locked corners named in it.
The figures are schematic figures from ngspice on the ASAP7 BSIM-CMG models, with
nominal devices and no mismatch.

A case is marked **fails** when its run does not finish or a figure is missing, and
**misses** when a figure lies outside the budget in the second column. Edges, swings,
tail headroom, the trim's room and step, the switch share of a termination leg and the
serializer's window are the budgets of the design notes. The 2 ps duty budget of the
phase buffer is the phase spacing budget at the mux. A budget written with a percentage
(such as 0.30 V, 10%) is a band that we chose around the design value, not a limit of
the specification. The de-emphasis figures of the driver come from its DC tap currents,
not from pad transients, so they only show where the locked rows may move.

The serializer bench takes about 570 CPU seconds a corner, so the sweep runs it only
when asked (``scripts/crossed.py --bench serializer``). Its table, when there is one, shows the
corners where it was run.

Calibration comparator
----------------------

``benches/cal_comparator.sp``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - ss_cold
     - x_ss_cold_r08
     - ss_hot
     - x_ss_hot_r08
     - ff_hot
     - x_ff_hot_lowv
     - x_ff_hot_r12
     - ff_cold
     - x_ff_cold_r12
   * - offset_mv
     - within 5 mV
     - 0.1537
     - 0.3806
     - 0.1054
     - 0.3563
     - 0.7404
     - 0.6036
     - 0.4063
     - 0.7024
     - 0.4012
   * - offset_swapped_mv
     - within 5 mV
     - 0.05987
     - 0.3892
     - 0.1109
     - 0.3612
     - 0.7423
     - 0.606
     - 0.4083
     - 0.7031
     - 0.4019
   * - clk_to_out_ps
     - --
     - 73.88
     - 70.69
     - 85.13
     - 81.4
     - 54.88
     - 60.1
     - 56.6
     - 46.25
     - 47.49
   * - clk_to_out_swapped_ps
     - --
     - 83.36
     - 73.74
     - 86.36
     - 81.75
     - 54.62
     - 60.56
     - 57.93
     - 46
     - 49.81
   * - comparator_ref_error_pct
     - --
     - -0.01243
     - 0.0381
     - 0.02647
     - 0.04792
     - 0.03229
     - 0.03368
     - 0.01542
     - 0.02612
     - 0.01143
   * - result
     - --
     - holds
     - holds
     - holds
     - holds
     - holds
     - holds
     - holds
     - holds
     - holds

Retimer
-------

``benches/retimer.sp``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - ss_cold
     - x_ss_cold_r08
     - ss_hot
     - x_ss_hot_r08
     - ff_hot
     - x_ff_hot_lowv
     - x_ff_hot_r12
     - ff_cold
     - x_ff_cold_r12
   * - rt_tcq_ps
     - --
     - 39.26
     - 36.94
     - 45.57
     - 42.99
     - 28.55
     - 31.52
     - 29.91
     - 24.58
     - 25.82
   * - rt_edge_ps
     - --
     - 12.51
     - 12.34
     - 17.21
     - 17.16
     - 10.86
     - 11.79
     - 11.02
     - 8.418
     - 8.521
   * - rt_setup_ok
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - rt_hold_ok
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - rt_window_ok
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - rt_disturb_mv
     - --
     - 39.06
     - 39.44
     - 39.46
     - 40.98
     - 36.41
     - 34.14
     - 36.18
     - 36.7
     - 36.67
   * - result
     - --
     - holds
     - holds
     - holds
     - holds
     - holds
     - holds
     - holds
     - holds
     - holds

Phase buffer
------------

``benches/phase_buffer.sp``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - ss_cold
     - x_ss_cold_r08
     - ss_hot
     - x_ss_hot_r08
     - ff_hot
     - x_ff_hot_lowv
     - x_ff_hot_r12
     - ff_cold
     - x_ff_cold_r12
   * - pb_delay_ps
     - --
     - 37.36
     - 36.35
     - 42.42
     - 41.32
     - 29.49
     - 32
     - 30.16
     - 25.92
     - 26.52
   * - pb_rise_ps
     - --
     - 9.781
     - 9.769
     - 13.52
     - 13.48
     - 9.266
     - 10.17
     - 9.315
     - 5.952
     - 6.021
   * - pb_fall_ps
     - --
     - 8.073
     - 8.134
     - 10.46
     - 10.39
     - 7.74
     - 8.238
     - 7.779
     - 5.681
     - 5.696
   * - pb_duty_err_ps
     - within 2 ps
     - 1.596
     - 1.548
     - 1.369
     - 1.339
     - -0.0427
     - 0.3544
     - 0.0085
     - -0.2993
     - -0.2879
   * - pb_clk_skew_ps
     - --
     - -2.288
     - -2.283
     - -2.869
     - -2.87
     - -1.361
     - -1.668
     - -1.376
     - -1.154
     - -1.158
   * - result
     - --
     - holds
     - holds
     - holds
     - holds
     - holds
     - holds
     - holds
     - holds
     - holds

Multiplexer
-----------

``benches/mux8.sp``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - ss_cold
     - x_ss_cold_r08
     - ss_hot
     - x_ss_hot_r08
     - ff_hot
     - x_ff_hot_lowv
     - x_ff_hot_r12
     - ff_cold
     - x_ff_cold_r12
   * - mux_swing_v
     - 0.30 V, 10%
     - 0.293
     - 0.2942
     - 0.2836
     - 0.2827
     - 0.3068
     - 0.2804
     - 0.3072
     - 0.314
     - 0.3111
   * - mux_edge_ps
     - at most 25 ps
     - 26.75 **misses**
     - 26.68 **misses**
     - 25.99 **misses**
     - 25.95 **misses**
     - 29.85 **misses**
     - 27.07 **misses**
     - 31.9 **misses**
     - 25.8 **misses**
     - 29.59 **misses**
   * - mux_glitch_v
     - --
     - 0.1659
     - 0.1663
     - 0.08044
     - 0.08047
     - 0.1085
     - 0.09634
     - 0.1084
     - 0.1833
     - 0.1859
   * - mux_tail_margin_v
     - above 0 V
     - 0.04344
     - 0.04337
     - 0.004112
     - 0.004364
     - 0.1166
     - 0.07137
     - 0.1163
     - 0.1566
     - 0.1572
   * - mux_tail_ma
     - --
     - 0.6853
     - 0.6847
     - 0.7857
     - 0.7851
     - 0.8415
     - 0.7972
     - 0.8424
     - 0.747
     - 0.7476
   * - result
     - --
     - **misses**
     - **misses**
     - **misses**
     - **misses**
     - **misses**
     - **misses**
     - **misses**
     - **misses**
     - **misses**

Predriver
---------

``benches/predriver.sp``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - ss_cold
     - x_ss_cold_r08
     - ss_hot
     - x_ss_hot_r08
     - ff_hot
     - x_ff_hot_lowv
     - x_ff_hot_r12
     - ff_cold
     - x_ff_cold_r12
   * - pre_swing_v
     - 0.25 V, 10%
     - 0.2515
     - 0.2512
     - 0.2622
     - 0.262
     - 0.3578 **misses**
     - 0.3229 **misses**
     - 0.3575 **misses**
     - 0.4073 **misses**
     - 0.4106 **misses**
   * - pre_edge_ps
     - at most 25 ps
     - 17.42
     - 20.72
     - 20.57
     - 22.84
     - 24.54
     - 24.29
     - 20.94
     - 19.44
     - 15.49
   * - pre_undershoot_v
     - --
     - 0.08071
     - 0.002636
     - 0.02077
     - 0.0003248
     - 0.009653
     - 0.003969
     - 0.05244
     - 0.03552
     - 0.127
   * - pre_tail_ma
     - --
     - 1.706
     - 1.72
     - 2.098
     - 2.11
     - 2.764
     - 2.375
     - 2.736
     - 2.117
     - 2.062
   * - result
     - --
     - holds
     - holds
     - holds
     - holds
     - **misses**
     - **misses**
     - **misses**
     - **misses**
     - **misses**

Bias
----

``benches/bias.sp``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - ss_cold
     - x_ss_cold_r08
     - ss_hot
     - x_ss_hot_r08
     - ff_hot
     - x_ff_hot_lowv
     - x_ff_hot_r12
     - ff_cold
     - x_ff_cold_r12
   * - drv_tail_ma
     - --
     - 7.84
     - 7.84
     - 7.996
     - 7.996
     - 9.293
     - 8.846
     - 9.293
     - 8.94
     - 8.94
   * - mux_replica_error_mv
     - --
     - 0.012
     - 0.079
     - 0.636
     - 0.781
     - 1.648
     - 1.365
     - 1.568
     - 0.419
     - 0.273
   * - pre_replica_error_mv
     - --
     - -0.007
     - 0.061
     - 0.568
     - 0.654
     - 1.813
     - 1.54
     - 2.158
     - 0.413
     - 0.281
   * - pbias_mux_v
     - --
     - 0.1763
     - 0.1763
     - 0.1253
     - 0.1253
     - 0.3026
     - 0.2356
     - 0.3027
     - 0.3016
     - 0.3016
   * - pbias_pre_v
     - --
     - 0.1266
     - 0.1265
     - 0.05158
     - 0.05149
     - 0.29
     - 0.2115
     - 0.2899
     - 0.2854
     - 0.2854
   * - drv_source_v
     - --
     - 0.2438
     - 0.2438
     - 0.2338
     - 0.2338
     - 0.2843
     - 0.2582
     - 0.2844
     - 0.331
     - 0.331
   * - pre_loop_settle_ns
     - --
     - 3.172
     - 2.024
     - 10.83
     - 6.299
     - 2.415
     - 3.164
     - 4.485
     - 0.7729
     - 1.247
   * - mux_loop_settle_ns
     - --
     - 1.48
     - 0.9793
     - 5.943
     - 3.731
     - 1.659
     - 2.025
     - 2.764
     - 0.6223
     - 0.9028
   * - result
     - --
     - holds
     - holds
     - holds
     - holds
     - holds
     - holds
     - holds
     - holds
     - holds

Driver, DC
----------

``benches/driver_dc.sp``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - ss_cold
     - x_ss_cold_r08
     - ss_hot
     - x_ss_hot_r08
     - ff_hot
     - x_ff_hot_lowv
     - x_ff_hot_r12
     - ff_cold
     - x_ff_cold_r12
   * - drv_total_ma_n0
     - --
     - 7.451
     - --
     - 7.599
     - 7.613
     - 8.866
     - 8.445
     - 8.846
     - 8.526
     - 8.513
   * - drv_total_ma_n20
     - --
     - 7.54
     - --
     - 7.752
     - 7.756
     - 8.982
     - 8.564
     - 8.977
     - 8.6
     - 8.596
   * - drv_deemph_dc_max_db
     - at least 6 dB
     - 8.301
     - --
     - 8.175
     - 8.172
     - 8.312
     - 8.284
     - 8.316
     - 8.371
     - 8.374
   * - drv_deemph_dc_step_max_db
     - at most 1 dB
     - 0.6438
     - --
     - 0.6117
     - 0.612
     - 0.6437
     - 0.6382
     - 0.6435
     - 0.6603
     - 0.6602
   * - drv_deemph_dc_reversals
     - 0
     - 0
     - --
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - tail_margin_mv
     - at least 30 mV
     - 98.84
     - --
     - 46.95
     - 46.99
     - 72.2
     - 79.37
     - 72.38
     - 134.5
     - 134.4
   * - result
     - --
     - holds
     - **fails**
     - holds
     - holds
     - holds
     - holds
     - holds
     - holds
     - holds

Termination replica
-------------------

``benches/term_replica.sp``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - ss_cold
     - x_ss_cold_r08
     - ss_hot
     - x_ss_hot_r08
     - ff_hot
     - x_ff_hot_lowv
     - x_ff_hot_r12
     - ff_cold
     - x_ff_cold_r12
   * - replica_code
     - --
     - 42
     - 98
     - 39
     - 96
     - 99
     - 98
     - 44
     - 99
     - 46
   * - replica_room_mv
     - at least 25 mV
     - 25.87
     - 37.68
     - 23.24 **misses**
     - 37.82
     - 41
     - 37.14
     - 30.19
     - 41.21
     - 31.57
   * - replica_lsb_mv
     - --
     - 0.9798
     - 0.7919
     - 0.9585
     - 0.7699
     - 0.8842
     - 0.7959
     - 1.089
     - 0.8982
     - 1.104
   * - replica_ref_drift_mv
     - --
     - 1.477e-06
     - 1.056e-06
     - 0.002312
     - 0.004248
     - 0.00551
     - 0.007257
     - 0.002625
     - 2.209e-06
     - 2.728e-06
   * - result
     - --
     - holds
     - holds
     - **misses**
     - holds
     - holds
     - holds
     - holds
     - holds
     - holds

Pad
---

``benches/pad.sp``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - ss_cold
     - x_ss_cold_r08
     - ss_hot
     - x_ss_hot_r08
     - ff_hot
     - x_ff_hot_lowv
     - x_ff_hot_r12
     - ff_cold
     - x_ff_cold_r12
   * - pad_low_v
     - --
     - 0.4467
     - 0.4854
     - 0.4455
     - 0.4837
     - 0.5566
     - 0.4862
     - 0.5176
     - 0.5574
     - 0.5181
   * - pad_swing_mv
     - --
     - 218.3
     - 179.6
     - 219.5
     - 181.3
     - 178.4
     - 178.8
     - 217.4
     - 177.6
     - 216.9
   * - pad_edge_ps
     - about 30 ps
     - 27.05
     - 25.47
     - 27.08
     - 25.49
     - 25.48
     - 25.48
     - 27.07
     - 25.48
     - 27.06
   * - result
     - --
     - holds
     - holds
     - holds
     - holds
     - holds
     - holds
     - holds
     - holds
     - holds

Termination
-----------

``benches/termination.sp``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - ss_cold
     - x_ss_cold_r08
     - ss_hot
     - x_ss_hot_r08
     - ff_hot
     - x_ff_hot_lowv
     - x_ff_hot_r12
     - ff_cold
     - x_ff_cold_r12
   * - term_code
     - 20 codes from either end
     - 43
     - 98
     - 40
     - 97
     - 99
     - 99
     - 45
     - 99
     - 46
   * - term_error_pct
     - within 0.5%
     - 0.1151
     - 0.2491
     - -0.08243
     - 0.3774
     - 0.1658
     - 0.3885
     - 0.2843
     - -0.09291
     - 0.2592
   * - term_lsb_max_pct
     - at most 0.9%
     - 0.594
     - 0.8535
     - 0.573
     - 0.8125
     - 0.873
     - 0.865
     - 0.602
     - 0.8965
     - 0.6145
   * - term_reversals
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - term_swing_pct
     - --
     - 0.06353
     - 0.06923
     - 0.2874
     - 0.538
     - 0.6693
     - 0.6843
     - 0.3185
     - 0.01702
     - 0.01536
   * - term_switch_pct
     - at most 15%
     - 8.755
     - 12.67
     - 11.75
     - 16.78 **misses**
     - 10.27
     - 11.11
     - 7.066
     - 8.181
     - 5.593
   * - result
     - --
     - holds
     - holds
     - holds
     - **misses**
     - holds
     - holds
     - holds
     - holds
     - holds

Bias operating point
--------------------

``benches/bias_op.sp``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - ss_cold
     - x_ss_cold_r08
     - ss_hot
     - x_ss_hot_r08
     - ff_hot
     - x_ff_hot_lowv
     - x_ff_hot_r12
     - ff_cold
     - x_ff_cold_r12
   * - bias_nbias_mux
     - --
     - 0.3354
     - 0.3354
     - 0.3103
     - 0.3103
     - 0.2667
     - 0.2652
     - 0.2667
     - 0.3036
     - 0.3036
   * - bias_nbias_drv
     - --
     - 0.4743
     - 0.4743
     - 0.49
     - 0.49
     - 0.3883
     - 0.3914
     - 0.3883
     - 0.398
     - 0.398
   * - bias_pbias_mux
     - --
     - 0.1763
     - 0.1763
     - 0.1253
     - 0.1253
     - 0.3026
     - 0.2356
     - 0.3027
     - 0.3016
     - 0.3016
   * - bias_pbias_pre
     - --
     - 0.1266
     - 0.1265
     - 0.05158
     - 0.05149
     - 0.29
     - 0.2115
     - 0.2899
     - 0.2854
     - 0.2854
   * - result
     - --
     - holds
     - holds
     - holds
     - holds
     - holds
     - holds
     - holds
     - holds
     - holds

Failures and misses
-------------------

These fail or miss at a crossed corner while the nearest locked corner holds:

- Driver, DC at x_ss_cold_r08: run failed (exit 1).
- Termination at x_ss_hot_r08: term_switch_pct = 16.78 above 15.

These fail or miss at a locked corner, or at a crossed corner as at its locked one:

- Multiplexer at ss_cold: mux_edge_ps = 26.75 above 25 (locked corner).
- Multiplexer at x_ss_cold_r08: mux_edge_ps = 26.68 above 25 (as at ss_cold).
- Multiplexer at ss_hot: mux_edge_ps = 25.99 above 25 (locked corner).
- Multiplexer at x_ss_hot_r08: mux_edge_ps = 25.95 above 25 (as at ss_hot).
- Multiplexer at ff_hot: mux_edge_ps = 29.85 above 25 (locked corner).
- Multiplexer at x_ff_hot_lowv: mux_edge_ps = 27.07 above 25 (as at ff_hot).
- Multiplexer at x_ff_hot_r12: mux_edge_ps = 31.9 above 25 (as at ff_hot).
- Multiplexer at ff_cold: mux_edge_ps = 25.8 above 25 (locked corner).
- Multiplexer at x_ff_cold_r12: mux_edge_ps = 29.59 above 25 (as at ff_cold).
- Predriver at ff_hot: pre_swing_v = 0.3578 above 0.275 (locked corner).
- Predriver at x_ff_hot_lowv: pre_swing_v = 0.3229 above 0.275 (as at ff_hot).
- Predriver at x_ff_hot_r12: pre_swing_v = 0.3575 above 0.275 (as at ff_hot).
- Predriver at ff_cold: pre_swing_v = 0.4073 above 0.275 (locked corner).
- Predriver at x_ff_cold_r12: pre_swing_v = 0.4106 above 0.275 (as at ff_cold).
- Termination replica at ss_hot: replica_room_mv = 23.24 below 25 (locked corner).
