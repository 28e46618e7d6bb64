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

The tables were made by ``scripts/crossed.py`` on 2026-12-21. It runs the shortest bench of each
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

``benches/cal_comparator.sp`` as committed at 08e9fd7.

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
     - --
     - --
     - --
     - 0.5697
     - 1.129
     - 0.8891
     - 0.6865
     - 0.9114
     - 0.7089
   * - offset_swapped_mv
     - within 5 mV
     - --
     - --
     - --
     - 0.5697
     - 1.129
     - 0.8891
     - 0.6865
     - 0.9114
     - 0.7089
   * - clk_to_out_ps
     - --
     - --
     - --
     - --
     - 64.13
     - 43.19
     - 48.12
     - 45.19
     - 37.93
     - 38.13
   * - clk_to_out_swapped_ps
     - --
     - --
     - --
     - --
     - 75.33
     - 50.59
     - 56.32
     - 53.09
     - 44.13
     - 44.73
   * - comparator_ref_error_pct
     - --
     - --
     - --
     - --
     - 0.04832
     - 0.03283
     - 0.03429
     - 0.02195
     - 0.02667
     - 0.01778
   * - result
     - --
     - **fails**
     - **fails**
     - **fails**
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
     - 37.2
     - 34.89
     - 43.03
     - 40.56
     - 27.43
     - 30.2
     - 28.77
     - 23.56
     - 24.78
   * - rt_edge_ps
     - --
     - 12.27
     - 12.1
     - 17.18
     - 16.95
     - 10.73
     - 11.64
     - 10.88
     - 8.215
     - 8.332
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
     - 45.07
     - 44.8
     - 44.01
     - 46
     - 36.02
     - 33.93
     - 35.92
     - 40.08
     - 39.64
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
     - 34.94
     - 33.9
     - 39.73
     - 38.6
     - 27.83
     - 30.14
     - 28.52
     - 24.42
     - 25.05
   * - pb_rise_ps
     - --
     - 8.352
     - 8.352
     - 11.54
     - 11.5
     - 8.203
     - 8.907
     - 8.227
     - 5.353
     - 5.406
   * - pb_fall_ps
     - --
     - 6.835
     - 6.895
     - 8.868
     - 8.8
     - 6.665
     - 7.136
     - 6.716
     - 4.788
     - 4.809
   * - pb_duty_err_ps
     - within 2 ps
     - 1.169
     - 1.132
     - 0.7886
     - 0.77
     - -0.3273
     - 0.0265
     - -0.2814
     - -0.5207
     - -0.51
   * - pb_clk_skew_ps
     - --
     - -1.568
     - -1.554
     - -2.038
     - -2.035
     - -0.7895
     - -1.031
     - -0.8058
     - -0.669
     - -0.6735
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
     - 0.2978
     - 0.2983
     - 0.2895
     - 0.289
     - 0.3175
     - 0.2893
     - 0.317
     - 0.322
     - 0.3216
   * - mux_edge_ps
     - at most 25 ps
     - 25.14 **misses**
     - 25.18 **misses**
     - 25.65 **misses**
     - 25.67 **misses**
     - 26.55 **misses**
     - 26.05 **misses**
     - 26.42 **misses**
     - 20.8
     - 20.18
   * - mux_glitch_v
     - --
     - 0.1722
     - 0.1713
     - 0.07705
     - 0.07697
     - 0.11
     - 0.09681
     - 0.1099
     - 0.1907
     - 0.1923
   * - mux_tail_margin_v
     - above 0 V
     - 0.005042
     - 0.004992
     - -0.02823 **misses**
     - -0.02814 **misses**
     - 0.07946
     - 0.03779
     - 0.07946
     - 0.1166
     - 0.1166
   * - mux_tail_ma
     - --
     - 0.6809
     - 0.6805
     - 0.7826
     - 0.7821
     - 0.8419
     - 0.7972
     - 0.8428
     - 0.7444
     - 0.7449
   * - result
     - --
     - **misses**
     - **misses**
     - **misses**
     - **misses**
     - **misses**
     - **misses**
     - **misses**
     - holds
     - holds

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
     - 0.2763 **misses**
     - 0.2757 **misses**
     - 0.2687
     - 0.2687
     - 0.1658 **misses**
     - 0.1937 **misses**
     - 0.166 **misses**
     - 0.2284
     - 0.2303
   * - pre_edge_ps
     - at most 25 ps
     - 17.15
     - 21.26
     - 21.7
     - 25.13 **misses**
     - 26.91 **misses**
     - 26.36 **misses**
     - 20.55
     - 22.67
     - 16.78
   * - pre_undershoot_v
     - --
     - 0.1396
     - 0.00472
     - 0.03133
     - 0.0006302
     - 0.002079
     - 0.0009843
     - 0.04766
     - 0.0182
     - 0.2319
   * - pre_tail_ma
     - --
     - 1.719
     - 1.751
     - 1.987
     - 2.003
     - 2.522
     - 2.223
     - 2.509
     - 2.191
     - 2.147
   * - result
     - --
     - **misses**
     - **misses**
     - holds
     - **misses**
     - **misses**
     - **misses**
     - **misses**
     - holds
     - holds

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
     - 7.504
     - 7.504
     - 7.58
     - 7.58
     - 8.917
     - 8.452
     - 8.917
     - 8.532
     - 8.532
   * - mux_replica_error_mv
     - --
     - -0.554
     - -0.554
     - -4.74
     - -4.74
     - 0.515
     - -0.902
     - 0.515
     - 0.281
     - 0.281
   * - pre_replica_error_mv
     - --
     - -1.928
     - -1.928
     - -12.32
     - -12.32
     - 6.732
     - -0.218
     - 6.732
     - 2.485
     - 2.485
   * - pbias_mux_v
     - --
     - 0.1764
     - 0.1764
     - 0.127
     - 0.127
     - 0.3023
     - 0.2356
     - 0.3023
     - 0.3017
     - 0.3017
   * - pbias_pre_v
     - --
     - 0.1422
     - 0.1422
     - 0.1082
     - 0.1082
     - 0.2941
     - 0.2209
     - 0.2941
     - 0.2879
     - 0.2879
   * - drv_source_v
     - --
     - 0.2364
     - 0.2364
     - 0.2195
     - 0.2195
     - 0.2763
     - 0.2462
     - 0.2763
     - 0.3064
     - 0.3064
   * - pre_loop_settle_ns
     - --
     - 1.774
     - 1.204
     - 9.764
     - 6.6
     - 1.967
     - 1.991
     - 2.894
     - 0.4462
     - 0.6465
   * - mux_loop_settle_ns
     - --
     - 3.249
     - 2.117
     - 20.69
     - 15.66
     - 1.571
     - 1.965
     - 2.416
     - 0.2672
     - 0.4095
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
     - 7.407
     - 7.413
     - 7.48
     - 7.493
     - 8.811
     - 8.36
     - 8.8
     - 8.429
     - 8.419
   * - drv_total_ma_n20
     - --
     - 7.499
     - 7.501
     - 7.649
     - 7.652
     - 8.913
     - 8.476
     - 8.908
     - 8.503
     - 8.5
   * - drv_deemph_dc_max_db
     - at least 6 dB
     - 8.241
     - 8.239
     - 8.039
     - 8.036
     - 8.268
     - 8.218
     - 8.271
     - 8.339
     - 8.341
   * - drv_deemph_dc_step_max_db
     - at most 1 dB
     - 0.6353
     - 0.6354
     - 0.5879
     - 0.5882
     - 0.6397
     - 0.6291
     - 0.6397
     - 0.6556
     - 0.6556
   * - drv_deemph_dc_reversals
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
   * - tail_margin_mv
     - at least 30 mV
     - 90.37
     - 91.71
     - 34.64
     - 35.96
     - 114.6
     - 87.04
     - 112.2
     - 183.8
     - 181.4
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
     - 7.517e-06
     - 4.429e-06
     - 0.009289
     - 0.01702
     - 0.02204
     - 0.02905
     - 0.0105
     - 9.21e-06
     - 1.246e-05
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
     - 26.93
     - 25.43
     - 26.96
     - 25.45
     - 25.44
     - 25.44
     - 26.95
     - 25.44
     - 26.93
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
     - 0.336
     - 0.336
     - 0.3129
     - 0.3129
     - 0.2675
     - 0.2661
     - 0.2675
     - 0.3038
     - 0.3038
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
     - 0.1764
     - 0.1764
     - 0.127
     - 0.127
     - 0.3023
     - 0.2356
     - 0.3023
     - 0.3017
     - 0.3017
   * - bias_pbias_pre
     - --
     - 0.1422
     - 0.1422
     - 0.1082
     - 0.1082
     - 0.2941
     - 0.2209
     - 0.2941
     - 0.2879
     - 0.2879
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

Serializer
----------

``benches/serializer.sp``.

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
   * - ser_tcq_min_ps
     - at least 40 ps
     - --
     - --
     - --
     - --
     - --
     - 58.56
     - --
     - --
     - 47.7
   * - ser_tcq_max_ps
     - at most 140 ps
     - --
     - --
     - --
     - --
     - --
     - 61.33
     - --
     - --
     - 49.27
   * - ser_errors
     - 0
     - --
     - --
     - --
     - --
     - --
     - 0
     - --
     - --
     - 0
   * - ser_checks
     - above 0
     - --
     - --
     - --
     - --
     - --
     - 119
     - --
     - --
     - 119
   * - ser_supply_ma
     - --
     - --
     - --
     - --
     - --
     - --
     - 0.1437
     - --
     - --
     - 0.14
   * - result
     - --
     - not run
     - not run
     - not run
     - not run
     - not run
     - holds
     - not run
     - not run
     - holds

Not run: serializer at ss_cold, serializer at x_ss_cold_r08, serializer at ss_hot, serializer at x_ss_hot_r08, serializer at ff_hot, serializer at x_ff_hot_r12, serializer at ff_cold.

Failures and misses
-------------------

These fail or miss at a crossed corner while the nearest locked corner holds:

- Predriver at x_ss_hot_r08: pre_edge_ps = 25.13 above 25.
- Termination at x_ss_hot_r08: term_switch_pct = 16.78 above 15.

These fail or miss at a locked corner, or at a crossed corner as at its locked one:

- Calibration comparator at ss_cold: run failed (exit 1) (locked corner).
- Calibration comparator at x_ss_cold_r08: run failed (exit 1) (as at ss_cold).
- Calibration comparator at ss_hot: run failed (exit 1) (locked corner).
- Multiplexer at ss_cold: mux_edge_ps = 25.14 above 25 (locked corner).
- Multiplexer at x_ss_cold_r08: mux_edge_ps = 25.18 above 25 (as at ss_cold).
- Multiplexer at ss_hot: mux_edge_ps = 25.65 above 25 (locked corner).
- Multiplexer at ss_hot: mux_tail_margin_v = -0.02823 below 0 (locked corner).
- Multiplexer at x_ss_hot_r08: mux_edge_ps = 25.67 above 25 (as at ss_hot).
- Multiplexer at x_ss_hot_r08: mux_tail_margin_v = -0.02814 below 0 (as at ss_hot).
- Multiplexer at ff_hot: mux_edge_ps = 26.55 above 25 (locked corner).
- Multiplexer at x_ff_hot_lowv: mux_edge_ps = 26.05 above 25 (as at ff_hot).
- Multiplexer at x_ff_hot_r12: mux_edge_ps = 26.42 above 25 (as at ff_hot).
- Predriver at ss_cold: pre_swing_v = 0.2763 above 0.275 (locked corner).
- Predriver at x_ss_cold_r08: pre_swing_v = 0.2757 above 0.275 (as at ss_cold).
- Predriver at ff_hot: pre_swing_v = 0.1658 below 0.225 (locked corner).
- Predriver at ff_hot: pre_edge_ps = 26.91 above 25 (locked corner).
- Predriver at x_ff_hot_lowv: pre_swing_v = 0.1937 below 0.225 (as at ff_hot).
- Predriver at x_ff_hot_lowv: pre_edge_ps = 26.36 above 25 (as at ff_hot).
- Predriver at x_ff_hot_r12: pre_swing_v = 0.166 below 0.225 (as at ff_hot).
- Termination replica at ss_hot: replica_room_mv = 23.24 below 25 (locked corner).
