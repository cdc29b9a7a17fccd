Crossings
=========

Each block's shortest bench and the top-level benches were run on the schematic at the three CI
corners and at the crossings that the specification's ranges allow. Every figure below comes from
one run of ``make crossings``, which wrote this file. Nothing here runs in CI.

Cases
-----

.. list-table::
   :header-rows: 1

   * - Case
     - Process
     - Supply
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typ
   * - slow
     - ss
     - 1.7 V
     - -40 C
     - high
   * - fast
     - ff
     - 1.95 V
     - 85 C
     - low
   * - slow_hot
     - ss
     - 1.7 V
     - 85 C
     - high
   * - fast_cold
     - ff
     - 1.95 V
     - -40 C
     - low
   * - fast_hot_low
     - ff
     - 1.7 V
     - 85 C
     - low
   * - slow_passives_low
     - ss
     - 1.7 V
     - -40 C
     - low
   * - fast_passives_high
     - ff
     - 1.95 V
     - 85 C
     - high

Rows against the CI corners
---------------------------

A row's margin is its least distance to a limit, negative where it is missed. A crossing that
leaves less margin than every CI corner is marked worse. Where the row's own corners and
conditions already run the case, the verdict says so. signoff's corners are locked, so a
passives crossing can be recorded here but cannot become a row.

.. list-table::
   :header-rows: 1

   * - Row
     - Case
     - Figure
     - Margin
     - Verdict
   * - output
     - slow_hot
     - 1.201, 1.2
     - 0.04902 (CI 0.04726)
     - no worse
   * - output
     - fast_cold
     - 1.201, 1.201
     - 0.04856 (CI 0.04726)
     - no worse
   * - output
     - fast_hot_low
     - 1.202, 1.2
     - 0.04843 (CI 0.04726)
     - no worse, a case of the row itself
   * - output
     - slow_passives_low
     - 1.2, 1.199
     - 0.0492 (CI 0.04726)
     - no worse
   * - output
     - fast_passives_high
     - 1.202, 1.201
     - 0.04795 (CI 0.04726)
     - no worse
   * - output_mismatch
     - slow_hot
     - 1.201, 1.2
     - 0.04902 (CI 0.04726)
     - no worse
   * - output_mismatch
     - fast_cold
     - 1.201, 1.201
     - 0.04856 (CI 0.04726)
     - no worse
   * - output_mismatch
     - fast_hot_low
     - 1.202, 1.2
     - 0.04843 (CI 0.04726)
     - no worse, a case of the row itself
   * - output_mismatch
     - slow_passives_low
     - 1.2, 1.199
     - 0.0492 (CI 0.04726)
     - no worse
   * - output_mismatch
     - fast_passives_high
     - 1.202, 1.201
     - 0.04795 (CI 0.04726)
     - no worse
   * - wakeup
     - slow_hot
     - 2.838
     - 2.162 (CI 1.709)
     - no worse
   * - wakeup
     - fast_cold
     - 1.187
     - 3.813 (CI 1.709)
     - no worse
   * - wakeup
     - fast_hot_low
     - 1.903
     - 3.097 (CI 1.709)
     - no worse
   * - wakeup
     - slow_passives_low
     - 1.481
     - 3.519 (CI 1.709)
     - no worse
   * - wakeup
     - fast_passives_high
     - 2.771
     - 2.229 (CI 1.709)
     - no worse
   * - undershoot
     - slow_hot
     - 130
     - 69.97 (CI 85.45)
     - worse
   * - undershoot
     - fast_cold
     - 83.65
     - 116.3 (CI 85.45)
     - no worse
   * - undershoot
     - fast_hot_low
     - 115.8
     - 84.17 (CI 85.45)
     - worse
   * - undershoot
     - slow_passives_low
     - 86.64
     - 113.4 (CI 85.45)
     - no worse
   * - undershoot
     - fast_passives_high
     - 126.2
     - 73.75 (CI 85.45)
     - worse
   * - phase_margin
     - slow_hot
     - 65.26, 85.19
     - 20.26 (CI 10.08)
     - no worse
   * - phase_margin
     - fast_cold
     - 63.57, 83.92
     - 18.57 (CI 10.08)
     - no worse
   * - phase_margin
     - fast_hot_low
     - 55.64, 83.1
     - 10.64 (CI 10.08)
     - no worse
   * - phase_margin
     - slow_passives_low
     - 63.82, 83.77
     - 18.82 (CI 10.08)
     - no worse
   * - phase_margin
     - fast_passives_high
     - 64.99, 85.28
     - 19.99 (CI 10.08)
     - no worse
   * - pg_through_loadstep
     - slow_hot
     - 1.685
     - 0.7102 (CI 0.7101)
     - no worse
   * - pg_through_loadstep
     - fast_cold
     - 1.938
     - 0.9633 (CI 0.7101)
     - no worse
   * - pg_through_loadstep
     - fast_hot_low
     - 1.689
     - 0.7136 (CI 0.7101)
     - no worse
   * - pg_through_loadstep
     - slow_passives_low
     - 1.685
     - 0.7101 (CI 0.7101)
     - no worse
   * - pg_through_loadstep
     - fast_passives_high
     - 1.938
     - 0.9634 (CI 0.7101)
     - no worse
   * - vout_peak_wakeup_light
     - slow_hot
     - 1.335
     - -0.03516 (CI -0.11)
     - missed
   * - vout_peak_wakeup_light
     - fast_cold
     - 1.285
     - 0.01459 (CI -0.11)
     - no worse
   * - vout_peak_wakeup_light
     - fast_hot_low
     - 1.4
     - -0.09986 (CI -0.11)
     - missed
   * - vout_peak_wakeup_light
     - slow_passives_low
     - 1.278
     - 0.02211 (CI -0.11)
     - no worse
   * - vout_peak_wakeup_light
     - fast_passives_high
     - 1.343
     - -0.0433 (CI -0.11)
     - missed
   * - boost_current_slow
     - slow_hot
     - 43.76
     - 15.76 (CI 10.32)
     - no worse
   * - boost_current_slow
     - fast_cold
     - 56.37
     - 28.37 (CI 10.32)
     - no worse
   * - boost_current_slow
     - fast_hot_low
     - 59.64
     - 31.64 (CI 10.32)
     - no worse
   * - boost_current_slow
     - slow_passives_low
     - 45.98
     - 17.98 (CI 10.32)
     - no worse
   * - boost_current_slow
     - fast_passives_high
     - 52.81
     - 24.81 (CI 10.32)
     - no worse
   * - tail_headroom_slow
     - slow_hot
     - 0.4078
     - 0.2578 (CI 0.199)
     - no worse
   * - tail_headroom_slow
     - fast_cold
     - 0.3741
     - 0.2241 (CI 0.199)
     - no worse
   * - tail_headroom_slow
     - fast_hot_low
     - 0.4302
     - 0.2802 (CI 0.199)
     - no worse
   * - tail_headroom_slow
     - slow_passives_low
     - 0.3384
     - 0.1884 (CI 0.199)
     - worse
   * - tail_headroom_slow
     - fast_passives_high
     - 0.4441
     - 0.2941 (CI 0.199)
     - no worse
   * - boost_settled
     - slow_hot
     - 0.01106, 0.005149
     - 0.9889 (CI 0.9908)
     - worse
   * - boost_settled
     - fast_cold
     - 0.005797, 0.003461
     - 0.9942 (CI 0.9908)
     - no worse
   * - boost_settled
     - fast_hot_low
     - 0.009252, 0.005073
     - 0.9907 (CI 0.9908)
     - worse, a case of the row itself
   * - boost_settled
     - slow_passives_low
     - 0.00603, 0.003321
     - 0.994 (CI 0.9908)
     - no worse
   * - boost_settled
     - fast_passives_high
     - 0.01032, 0.00536
     - 0.9897 (CI 0.9908)
     - worse
   * - lift_settled
     - slow_hot
     - 0.001741, 0.0007233
     - 0.9983 (CI 0.9978)
     - no worse
   * - lift_settled
     - fast_cold
     - 0.001191, 0.0004576
     - 0.9988 (CI 0.9978)
     - no worse
   * - lift_settled
     - fast_hot_low
     - 0.002132, 0.00105
     - 0.9979 (CI 0.9978)
     - no worse, a case of the row itself
   * - lift_settled
     - slow_passives_low
     - 0.001181, 0.0004327
     - 0.9988 (CI 0.9978)
     - no worse
   * - lift_settled
     - fast_passives_high
     - 0.002004, 0.0009977
     - 0.998 (CI 0.9978)
     - no worse
   * - wakeup_mismatch
     - slow_hot
     - 2.838
     - 2.162 (CI 1.709)
     - no worse
   * - wakeup_mismatch
     - fast_cold
     - 1.187
     - 3.813 (CI 1.709)
     - no worse
   * - wakeup_mismatch
     - fast_hot_low
     - 1.903
     - 3.097 (CI 1.709)
     - no worse
   * - wakeup_mismatch
     - slow_passives_low
     - 1.481
     - 3.519 (CI 1.709)
     - no worse
   * - wakeup_mismatch
     - fast_passives_high
     - 2.771
     - 2.229 (CI 1.709)
     - no worse

Every figure
------------

reference_block
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - slow_hot
     - fast_cold
     - fast_hot_low
     - slow_passives_low
     - fast_passives_high
   * - amp
     - 1.012e-06
     - 7.221e-07
     - 1.38e-06
     - 1.009e-06
     - 1.003e-06
     - 1.352e-06
     - 9.891e-07
     - 1.013e-06
   * - amppeak
     - 1.85e-06
     - 1.149e-06
     - 2.681e-06
     - 1.585e-06
     - 2.344e-06
     - 2.203e-06
     - 1.485e-06
     - 2.155e-06
   * - ampramp
     - 1.012e-06
     - 7.221e-07
     - 1.38e-06
     - 1.009e-06
     - 1.003e-06
     - 1.352e-06
     - 9.891e-07
     - 1.013e-06
   * - enable
     - 2.005e-06
     - 2.005e-06
     - 2.005e-06
     - 2.005e-06
     - 2.005e-06
     - 2.005e-06
     - 2.005e-06
     - 2.005e-06
   * - iamp_peak_ua
     - 1.85
     - 1.149
     - 2.681
     - 1.585
     - 2.344
     - 2.203
     - 1.485
     - 2.155
   * - iamp_ramp_ua
     - 1.012
     - 0.7221
     - 1.38
     - 1.009
     - 1.003
     - 1.352
     - 0.9891
     - 1.013
   * - iamp_ua
     - 1.012
     - 0.7221
     - 1.38
     - 1.009
     - 1.003
     - 1.352
     - 0.9891
     - 1.013
   * - idd
     - 2.025e-06
     - 1.446e-06
     - 2.764e-06
     - 2.018e-06
     - 2.007e-06
     - 2.711e-06
     - 1.982e-06
     - 2.031e-06
   * - idd_ua
     - 2.025
     - 1.446
     - 2.764
     - 2.018
     - 2.007
     - 2.711
     - 1.982
     - 2.031
   * - ipg_ua
     - 0.5062
     - 0.361
     - 0.6897
     - 0.5042
     - 0.5017
     - 0.6757
     - 0.4945
     - 0.5064
   * - ishdn_na
     - 0.06813
     - 0.03486
     - 7.351
     - 0.2133
     - 0.04712
     - 5.906
     - 0.03486
     - 7.351
   * - pg
     - 5.062e-07
     - 3.61e-07
     - 6.897e-07
     - 5.042e-07
     - 5.017e-07
     - 6.757e-07
     - 4.945e-07
     - 5.064e-07
   * - rampup
     - 9.5e-06
     - 9.5e-06
     - 9.5e-06
     - 9.5e-06
     - 9.5e-06
     - 9.5e-06
     - 9.5e-06
     - 9.5e-06
   * - settled
     - 2.23e-06
     - 2.391e-06
     - 2.179e-06
     - 2.261e-06
     - 2.202e-06
     - 2.193e-06
     - 2.277e-06
     - 2.204e-06
   * - settledramp
     - 6.852e-06
     - 8.239e-06
     - 6.685e-06
     - 6.856e-06
     - 7.532e-06
     - 6.918e-06
     - 8.147e-06
     - 6.562e-06
   * - shutdown
     - -6.813e-11
     - -3.486e-11
     - -7.351e-09
     - -2.133e-10
     - -4.712e-11
     - -5.906e-09
     - -3.486e-11
     - -7.351e-09
   * - t_ramp_us
     - -2.648
     - -1.261
     - -2.815
     - -2.644
     - -1.968
     - -2.582
     - -1.353
     - -2.938
   * - t_start_us
     - 0.225
     - 0.3857
     - 0.1743
     - 0.2557
     - 0.1969
     - 0.1876
     - 0.2724
     - 0.1985

amplifier
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - slow_hot
     - fast_cold
     - fast_hot_low
     - slow_passives_low
     - fast_passives_high
   * - a0_db
     - 51.04
     - 50.61
     - 50.72
     - 51.74
     - 50.07
     - 50.35
     - 51.15
     - 50.26
   * - boost_ua
     - 49.77
     - 38.32
     - 61.09
     - 43.76
     - 56.37
     - 59.64
     - 45.98
     - 52.81
   * - fu_hz
     - 1.68e+05
     - 1.261e+05
     - 2.223e+05
     - 1.357e+05
     - 2.114e+05
     - 2.193e+05
     - 2.102e+05
     - 1.364e+05
   * - lift_ua
     - 8.682
     - 7.084
     - 10.65
     - 7.67
     - 9.894
     - 10.25
     - 9.004
     - 8.38
   * - offset_mv
     - 0.4088
     - 0.3864
     - 0.3014
     - 0.3479
     - 0.4485
     - 0.359
     - 0.2964
     - 0.3998
   * - p1_hz
     - 471.1
     - 372.1
     - 649
     - 351.3
     - 663
     - 667.7
     - 582.6
     - 418.7
   * - p2_hz
     - 1.916e+07
     - 1.446e+07
     - 2.433e+07
     - 1.78e+07
     - 2.038e+07
     - 2.345e+07
     - 1.959e+07
     - 1.842e+07
   * - tail_v
     - 0.3952
     - 0.349
     - 0.4305
     - 0.4078
     - 0.3741
     - 0.4302
     - 0.3384
     - 0.4441

power_good_block
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - slow_hot
     - fast_cold
     - fast_hot_low
     - slow_passives_low
     - fast_passives_high
   * - iq
     - 1.884e-06
     - 1.771e-06
     - 2.017e-06
     - 1.796e-06
     - 2.024e-06
     - 1.931e-06
     - 1.771e-06
     - 2.017e-06
   * - iq_ua
     - 1.884
     - 1.771
     - 2.017
     - 1.796
     - 2.024
     - 1.931
     - 1.771
     - 2.017
   * - ishdn
     - 3.661e-11
     - 2.919e-11
     - 1.24e-09
     - 1.1e-10
     - 3.944e-11
     - 1.146e-09
     - 2.919e-11
     - 1.24e-09
   * - ishdn_na
     - 0.03661
     - 0.02919
     - 1.24
     - 0.11
     - 0.03944
     - 1.146
     - 0.02919
     - 1.24
   * - pg_dip_min
     - 1.787, 1.787
     - 1.685, 1.685
     - 1.938, 1.938
     - 1.685, 1.685
     - 1.938, 1.938
     - 1.689, 1.689
     - 1.685, 1.685
     - 1.938, 1.938
   * - pg_early_max
     - 0.001846, 0.001846
     - 0.001348, 0.001348
     - 0.002007, 0.002007
     - 0.002475, 0.002475
     - 0.001585, 0.001585
     - 0.001701, 0.001701
     - 0.001348, 0.001348
     - 0.002007, 0.002007
   * - pgs_fall
     - 0.8708
     - 0.8787
     - 0.863
     - 0.8691
     - 0.873
     - 0.8636
     - 0.879
     - 0.8627
   * - pgs_rise
     - 0.9003
     - 0.9003
     - 0.9006
     - 0.9003
     - 0.9003
     - 0.9006
     - 0.9003
     - 0.9006
   * - t_deglitch_us
     - 5.295
     - 5.464
     - 5.282
     - 6.034
     - 4.793
     - 4.524
     - 4.336
     - 6.588
   * - t_enable_fall
     - 0.000216
     - 0.000216
     - 0.000216
     - 0.000216
     - 0.000216
     - 0.000216
     - 0.000216
     - 0.000216
   * - t_fall
     - 2.13e-05
     - 2.147e-05
     - 2.129e-05
     - 2.204e-05
     - 2.08e-05
     - 2.053e-05
     - 2.034e-05
     - 2.259e-05
   * - t_fall_ramp
     - 0.0001658
     - 0.0001341
     - 0.0001969
     - 0.0001726
     - 0.000157
     - 0.0001947
     - 0.000133
     - 0.0001982
   * - t_off_ns
     - 1.3
     - 2.5
     - 1.1
     - 1.5
     - 1.3
     - 1.1
     - 2.5
     - 1.1
   * - t_on
     - 3.422e-06
     - 3.47e-06
     - 3.425e-06
     - 3.46e-06
     - 3.419e-06
     - 3.386e-06
     - 3.432e-06
     - 3.453e-06
   * - t_on_us
     - 0.4222
     - 0.4703
     - 0.4253
     - 0.4603
     - 0.419
     - 0.3864
     - 0.4324
     - 0.4526
   * - t_pg_off
     - 0.000216
     - 0.000216
     - 0.000216
     - 0.000216
     - 0.000216
     - 0.000216
     - 0.000216
     - 0.000216
   * - t_rise
     - 5.634e-05
     - 5.613e-05
     - 5.742e-05
     - 5.638e-05
     - 5.623e-05
     - 5.738e-05
     - 5.605e-05
     - 5.745e-05
   * - t_rise_step
     - 0.0002123
     - 0.0002123
     - 0.0002122
     - 0.0002123
     - 0.0002123
     - 0.0002122
     - 0.0002123
     - 0.0002123
   * - t_rise_us
     - 0.2576
     - 0.3089
     - 0.2385
     - 0.3
     - 0.2486
     - 0.2289
     - 0.2751
     - 0.2697
   * - vref_fall
     - 0.9
     - 0.9
     - 0.9
     - 0.9
     - 0.9
     - 0.9
     - 0.9
     - 0.9
   * - vref_rise
     - 0.9
     - 0.8999
     - 0.9
     - 0.9
     - 0.9
     - 0.9
     - 0.8999
     - 0.9
   * - vth_fall_mv
     - -29.19
     - -21.28
     - -36.97
     - -30.89
     - -26.99
     - -36.43
     - -21
     - -37.3
   * - vth_rise_mv
     - 0.3352
     - 0.3396
     - 0.5904
     - 0.3746
     - 0.3062
     - 0.586
     - 0.3185
     - 0.6113

regulation
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - slow_hot
     - fast_cold
     - fast_hot_low
     - slow_passives_low
     - fast_passives_high
   * - boost_ua
     - 0.007907, 0.004295
     - 0.003921, 0.003832
     - 0.009195, 0.005095
     - 0.01106, 0.005149
     - 0.005797, 0.003461
     - 0.009252, 0.005073
     - 0.00603, 0.003321
     - 0.01032, 0.00536
   * - iboost
     - -7.907e-09, -4.295e-09
     - -3.921e-09, -3.832e-09
     - -9.195e-09, -5.095e-09
     - -1.106e-08, -5.149e-09
     - -5.797e-09, -3.461e-09
     - -9.252e-09, -5.073e-09
     - -6.03e-09, -3.321e-09
     - -1.032e-08, -5.36e-09
   * - ilift
     - 1.363e-09, 5.318e-10
     - 9.78e-10, 4.09e-10
     - 2.229e-09, 1.124e-09
     - 1.741e-09, 7.233e-10
     - 1.191e-09, 4.576e-10
     - 2.132e-09, 1.05e-09
     - 1.181e-09, 4.327e-10
     - 2.004e-09, 9.977e-10
   * - iload
     - 0.0001, 0.002
     - 0.0001, 0.002
     - 0.0001, 0.002
     - 0.0001, 0.002
     - 0.0001, 0.002
     - 0.0001, 0.002
     - 0.0001, 0.002
     - 0.0001, 0.002
   * - iq_ua
     - 18.14, 17.93
     - 13.95, 13.93
     - 24.5, 23.13
     - 16.38, 17.02
     - 19.17, 19.14
     - 23.76, 22.23
     - 18.3, 18.24
     - 17.5, 17.74
   * - ivin
     - -0.0001181, -0.002018
     - -0.0001139, -0.002014
     - -0.0001245, -0.002023
     - -0.0001164, -0.002017
     - -0.0001192, -0.002019
     - -0.0001238, -0.002022
     - -0.0001183, -0.002018
     - -0.0001175, -0.002018
   * - lift_ua
     - 0.001363, 0.0005318
     - 0.000978, 0.000409
     - 0.002229, 0.001124
     - 0.001741, 0.0007233
     - 0.001191, 0.0004576
     - 0.002132, 0.00105
     - 0.001181, 0.0004327
     - 0.002004, 0.0009977
   * - vout
     - 1.201, 1.2
     - 1.2, 1.199
     - 1.203, 1.201
     - 1.201, 1.2
     - 1.201, 1.201
     - 1.202, 1.2
     - 1.2, 1.199
     - 1.202, 1.201
   * - vout_heavy
     - 1.2
     - 1.199
     - 1.201
     - 1.2
     - 1.201
     - 1.2
     - 1.199
     - 1.201
   * - vout_light
     - 1.201
     - 1.2
     - 1.203
     - 1.201
     - 1.201
     - 1.202
     - 1.2
     - 1.202

wakeup
~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - slow_hot
     - fast_cold
     - fast_hot_low
     - slow_passives_low
     - fast_passives_high
   * - t_wake_us
     - 2.179
     - 3.291
     - 1.788
     - 2.838
     - 1.187
     - 1.903
     - 1.481
     - 2.771
   * - ten_half
     - 1.005e-06
     - 1.005e-06
     - 1.005e-06
     - 1.005e-06
     - 1.005e-06
     - 1.005e-06
     - 1.005e-06
     - 1.005e-06
   * - vfinal
     - 1.2
     - 1.199
     - 1.202
     - 1.2
     - 1.201
     - 1.201
     - 1.199
     - 1.202
   * - vout_peak
     - 1.233
     - 1.199
     - 1.328
     - 1.241
     - 1.215
     - 1.317
     - 1.208
     - 1.249
   * - vout_peak_light
     - 1.316
     - 1.228
     - 1.41
     - 1.335
     - 1.285
     - 1.4
     - 1.278
     - 1.343

loadstep
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - slow_hot
     - fast_cold
     - fast_hot_low
     - slow_passives_low
     - fast_passives_high
   * - overshoot_mv
     - 99.27
     - 65.3
     - 123
     - 135.8
     - 63.44
     - 121.7
     - 66.24
     - 129.3
   * - pg_min
     - 1.787
     - 1.685
     - 1.938
     - 1.685
     - 1.938
     - 1.689
     - 1.685
     - 1.938
   * - undershoot_mv
     - 108
     - 99.5
     - 114.6
     - 130
     - 83.65
     - 115.8
     - 86.64
     - 126.2
   * - vout_before
     - 1.201
     - 1.2
     - 1.203
     - 1.201
     - 1.201
     - 1.202
     - 1.2
     - 1.202
   * - vout_heavy
     - 1.2
     - 1.199
     - 1.201
     - 1.2
     - 1.201
     - 1.2
     - 1.199
     - 1.201
   * - vout_high
     - 1.3
     - 1.265
     - 1.324
     - 1.336
     - 1.264
     - 1.322
     - 1.265
     - 1.331
   * - vout_low
     - 1.093
     - 1.1
     - 1.088
     - 1.071
     - 1.118
     - 1.086
     - 1.113
     - 1.076

loop
~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - slow_hot
     - fast_cold
     - fast_hot_low
     - slow_passives_low
     - fast_passives_high
   * - dc_gain_db
     - 73.18, 72.82
     - 73.27, 71.78
     - 72, 72.57
     - 73.57, 72.43
     - 72.39, 72.5
     - 71.53, 71.15
     - 74.41, 72.8
     - 71.32, 71.72
   * - phase_unity
     - -116.1, -95.41
     - -107.6, -94.3
     - -124.9, -97
     - -114.7, -94.81
     - -116.4, -96.08
     - -124.4, -96.9
     - -116.2, -96.23
     - -115, -94.72
   * - pm_deg
     - 63.92, 84.59
     - 72.42, 85.7
     - 55.08, 83
     - 65.26, 85.19
     - 63.57, 83.92
     - 55.64, 83.1
     - 63.82, 83.77
     - 64.99, 85.28
   * - unity
     - 1.14e+05, 1.234e+05
     - 8.932e+04, 9.167e+04
     - 1.403e+05, 1.649e+05
     - 9.246e+04, 9.881e+04
     - 1.447e+05, 1.569e+05
     - 1.383e+05, 1.604e+05
     - 1.427e+05, 1.536e+05
     - 9.278e+04, 1.001e+05
   * - unity_khz
     - 114, 123.4
     - 89.32, 91.67
     - 140.3, 164.9
     - 92.46, 98.81
     - 144.7, 156.9
     - 138.3, 160.4
     - 142.7, 153.6
     - 92.78, 100.1
