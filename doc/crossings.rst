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
     - 1.202, 1.2
     - 0.04816 (CI 0.04661)
     - no worse
   * - output
     - fast_cold
     - 1.202, 1.201
     - 0.04794 (CI 0.04661)
     - no worse
   * - output
     - fast_hot_low
     - 1.202, 1.2
     - 0.04766 (CI 0.04661)
     - no worse, a case of the row itself
   * - output
     - slow_passives_low
     - 1.2, 1.199
     - 0.04929 (CI 0.04661)
     - no worse
   * - output
     - fast_passives_high
     - 1.204, 1.202
     - 0.04576 (CI 0.04661)
     - worse
   * - output_mismatch
     - slow_hot
     - 1.202, 1.2
     - 0.04816 (CI 0.04661)
     - no worse
   * - output_mismatch
     - fast_cold
     - 1.202, 1.201
     - 0.04794 (CI 0.04661)
     - no worse
   * - output_mismatch
     - fast_hot_low
     - 1.202, 1.2
     - 0.04766 (CI 0.04661)
     - no worse, a case of the row itself
   * - output_mismatch
     - slow_passives_low
     - 1.2, 1.199
     - 0.04929 (CI 0.04661)
     - no worse
   * - output_mismatch
     - fast_passives_high
     - 1.204, 1.202
     - 0.04576 (CI 0.04661)
     - worse
   * - wakeup
     - slow_hot
     - 2.978
     - 2.022 (CI 0.9309)
     - no worse
   * - wakeup
     - fast_cold
     - 1.636
     - 3.364 (CI 0.9309)
     - no worse
   * - wakeup
     - fast_hot_low
     - 1.419
     - 3.581 (CI 0.9309)
     - no worse
   * - wakeup
     - slow_passives_low
     - 2.431
     - 2.569 (CI 0.9309)
     - no worse
   * - wakeup
     - fast_passives_high
     - 2.191
     - 2.809 (CI 0.9309)
     - no worse
   * - undershoot
     - slow_hot
     - 122.4
     - 77.61 (CI 95.7)
     - worse
   * - undershoot
     - fast_cold
     - 73.26
     - 126.7 (CI 95.7)
     - no worse
   * - undershoot
     - fast_hot_low
     - 106.1
     - 93.88 (CI 95.7)
     - worse
   * - undershoot
     - slow_passives_low
     - 77.11
     - 122.9 (CI 95.7)
     - no worse
   * - undershoot
     - fast_passives_high
     - 116.5
     - 83.51 (CI 95.7)
     - worse
   * - phase_margin
     - slow_hot
     - 66.15, 84.57
     - 21.15 (CI 11.32)
     - no worse
   * - phase_margin
     - fast_cold
     - 64.95, 83.66
     - 19.95 (CI 11.32)
     - no worse
   * - phase_margin
     - fast_hot_low
     - 56.87, 82.54
     - 11.87 (CI 11.32)
     - no worse
   * - phase_margin
     - slow_passives_low
     - 65.05, 83.28
     - 20.05 (CI 11.32)
     - no worse
   * - phase_margin
     - fast_passives_high
     - 65.99, 84.77
     - 20.99 (CI 11.32)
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
     - worse
   * - pg_through_loadstep
     - fast_passives_high
     - 1.938
     - 0.9634 (CI 0.7101)
     - no worse
   * - vout_peak_wakeup_light
     - slow_hot
     - 1.226
     - 0.07418 (CI 0.01311)
     - no worse
   * - vout_peak_wakeup_light
     - fast_cold
     - 1.227
     - 0.07347 (CI 0.01311)
     - no worse
   * - vout_peak_wakeup_light
     - fast_hot_low
     - 1.264
     - 0.03582 (CI 0.01311)
     - no worse
   * - vout_peak_wakeup_light
     - slow_passives_low
     - 1.213
     - 0.08671 (CI 0.01311)
     - no worse
   * - vout_peak_wakeup_light
     - fast_passives_high
     - 1.245
     - 0.05545 (CI 0.01311)
     - no worse
   * - tail_headroom_slow
     - slow_hot
     - 0.395
     - 0.245 (CI 0.199)
     - no worse
   * - tail_headroom_slow
     - fast_cold
     - 0.3533
     - 0.2033 (CI 0.199)
     - no worse
   * - tail_headroom_slow
     - fast_hot_low
     - 0.4115
     - 0.2615 (CI 0.199)
     - no worse
   * - tail_headroom_slow
     - slow_passives_low
     - 0.3384
     - 0.1884 (CI 0.199)
     - worse
   * - tail_headroom_slow
     - fast_passives_high
     - 0.3993
     - 0.2493 (CI 0.199)
     - no worse
   * - boost_settled
     - slow_hot
     - 0.00227, 0.0004973
     - 0.9977 (CI 0.9964)
     - no worse
   * - boost_settled
     - fast_cold
     - 0.001742, 0.000386
     - 0.9983 (CI 0.9964)
     - no worse
   * - boost_settled
     - fast_hot_low
     - 0.003723, 0.0009638
     - 0.9963 (CI 0.9964)
     - worse, a case of the row itself
   * - boost_settled
     - slow_passives_low
     - 0.001191, 0.0002257
     - 0.9988 (CI 0.9964)
     - no worse
   * - boost_settled
     - fast_passives_high
     - 0.003821, 0.0009851
     - 0.9962 (CI 0.9964)
     - worse
   * - clamp_settled
     - slow_hot
     - 0.001167, 0.0003114
     - 0.04883 (CI 0.04883)
     - worse
   * - clamp_settled
     - fast_cold
     - 0.0007538, 0.0001864
     - 0.04925 (CI 0.04883)
     - no worse
   * - clamp_settled
     - fast_hot_low
     - 0.001177, 0.0003162
     - 0.04882 (CI 0.04883)
     - worse, a case of the row itself
   * - clamp_settled
     - slow_passives_low
     - 0.0007407, 0.0001811
     - 0.04926 (CI 0.04883)
     - no worse
   * - clamp_settled
     - fast_passives_high
     - 0.001198, 0.0003222
     - 0.0488 (CI 0.04883)
     - worse
   * - wakeup_light
     - slow_hot
     - 3.617
     - 1.383 (CI 1.476)
     - worse
   * - wakeup_light
     - fast_cold
     - 2.363
     - 2.637 (CI 1.476)
     - no worse
   * - wakeup_light
     - fast_hot_low
     - 3.545
     - 1.455 (CI 1.476)
     - worse
   * - wakeup_light
     - slow_passives_low
     - 2.002
     - 2.998 (CI 1.476)
     - no worse
   * - wakeup_light
     - fast_passives_high
     - 4.293
     - 0.7066 (CI 1.476)
     - worse
   * - wakeup_heavy
     - slow_hot
     - 3.061
     - 1.939 (CI 0.9409)
     - no worse
   * - wakeup_heavy
     - fast_cold
     - 1.727
     - 3.273 (CI 0.9409)
     - no worse
   * - wakeup_heavy
     - fast_hot_low
     - 1.615
     - 3.385 (CI 0.9409)
     - no worse
   * - wakeup_heavy
     - slow_passives_low
     - 2.487
     - 2.513 (CI 0.9409)
     - no worse
   * - wakeup_heavy
     - fast_passives_high
     - 2.339
     - 2.661 (CI 0.9409)
     - no worse
   * - wakeup_light_mismatch
     - slow_hot
     - 3.617
     - 1.383 (CI 1.476)
     - worse
   * - wakeup_light_mismatch
     - fast_cold
     - 2.363
     - 2.637 (CI 1.476)
     - no worse
   * - wakeup_light_mismatch
     - fast_hot_low
     - 3.545
     - 1.455 (CI 1.476)
     - worse
   * - wakeup_light_mismatch
     - slow_passives_low
     - 2.002
     - 2.998 (CI 1.476)
     - no worse
   * - wakeup_light_mismatch
     - fast_passives_high
     - 4.293
     - 0.7066 (CI 1.476)
     - worse
   * - vout_low_after_wakeup_light
     - slow_hot
     - 1.201
     - 0.05147 (CI 0.04304)
     - no worse
   * - vout_low_after_wakeup_light
     - fast_cold
     - 1.202
     - 0.05179 (CI 0.04304)
     - no worse
   * - vout_low_after_wakeup_light
     - fast_hot_low
     - 1.196
     - 0.04569 (CI 0.04304)
     - no worse
   * - vout_low_after_wakeup_light
     - slow_passives_low
     - 1.2
     - 0.05016 (CI 0.04304)
     - no worse
   * - vout_low_after_wakeup_light
     - fast_passives_high
     - 1.204
     - 0.05364 (CI 0.04304)
     - no worse
   * - phase_margin_middle
     - slow_hot
     - 81.18, 83.44
     - 36.18 (CI 32.23)
     - no worse
   * - phase_margin_middle
     - fast_cold
     - 80.36, 82.6
     - 35.36 (CI 32.23)
     - no worse
   * - phase_margin_middle
     - fast_hot_low
     - 77.22, 80.73
     - 32.22 (CI 32.23)
     - worse
   * - phase_margin_middle
     - slow_passives_low
     - 79.94, 82.19
     - 34.94 (CI 32.23)
     - no worse
   * - phase_margin_middle
     - fast_passives_high
     - 81.42, 83.67
     - 36.42 (CI 32.23)
     - no worse
   * - clamp_floor
     - slow_hot
     - 2.314
     - 7.686 (CI 5.776)
     - no worse
   * - clamp_floor
     - fast_cold
     - 2.036
     - 7.964 (CI 5.776)
     - no worse
   * - clamp_floor
     - fast_hot_low
     - 3.384
     - 6.616 (CI 5.776)
     - no worse
   * - clamp_floor
     - slow_passives_low
     - 1.413
     - 8.587 (CI 5.776)
     - no worse
   * - clamp_floor
     - fast_passives_high
     - 3.198
     - 6.802 (CI 5.776)
     - no worse
   * - clamp_floor_mismatch
     - slow_hot
     - 2.314
     - 7.686 (CI 5.776)
     - no worse
   * - clamp_floor_mismatch
     - fast_cold
     - 2.036
     - 7.964 (CI 5.776)
     - no worse
   * - clamp_floor_mismatch
     - fast_hot_low
     - 3.384
     - 6.616 (CI 5.776)
     - no worse
   * - clamp_floor_mismatch
     - slow_passives_low
     - 1.413
     - 8.587 (CI 5.776)
     - no worse
   * - clamp_floor_mismatch
     - fast_passives_high
     - 3.198
     - 6.802 (CI 5.776)
     - no worse
   * - output_after_release
     - slow_hot
     - 1.201
     - 0.04878 (CI 0.04722)
     - no worse
   * - output_after_release
     - fast_cold
     - 1.202
     - 0.04832 (CI 0.04722)
     - no worse
   * - output_after_release
     - fast_hot_low
     - 1.202
     - 0.04822 (CI 0.04722)
     - no worse
   * - output_after_release
     - slow_passives_low
     - 1.2
     - 0.04997 (CI 0.04722)
     - no worse
   * - output_after_release
     - fast_passives_high
     - 1.203
     - 0.04689 (CI 0.04722)
     - worse
   * - wakeup_mismatch
     - slow_hot
     - 2.978
     - 2.022 (CI 0.9309)
     - no worse
   * - wakeup_mismatch
     - fast_cold
     - 1.636
     - 3.364 (CI 0.9309)
     - no worse
   * - wakeup_mismatch
     - fast_hot_low
     - 1.419
     - 3.581 (CI 0.9309)
     - no worse
   * - wakeup_mismatch
     - slow_passives_low
     - 2.431
     - 2.569 (CI 0.9309)
     - no worse
   * - wakeup_mismatch
     - fast_passives_high
     - 2.191
     - 2.809 (CI 0.9309)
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
     - 49.98
     - 50.59
     - 49.07
     - 50.59
     - 49.64
     - 49.45
     - 51.14
     - 48.81
   * - boost_ua
     - 22.9
     - 13.69
     - 37.08
     - 20.74
     - 26.35
     - 29.8
     - 18.51
     - 27.97
   * - floor_ua
     - 2.209
     - 1.042
     - 4.224
     - 2.314
     - 2.036
     - 3.384
     - 1.413
     - 3.198
   * - fu_hz
     - 2.282e+05
     - 1.258e+05
     - 4.407e+05
     - 1.732e+05
     - 3.482e+05
     - 3.04e+05
     - 2.098e+05
     - 2.963e+05
   * - offset_mv
     - 0.3277
     - 0.3943
     - 0.2254
     - 0.3081
     - 0.3299
     - 0.3443
     - 0.2997
     - 0.3952
   * - p1_hz
     - 710.5
     - 366
     - 1510
     - 501.2
     - 1131
     - 992
     - 572.7
     - 1045
   * - p2_hz
     - 1.226e+07
     - 7.28e+06
     - 2.529e+07
     - 1.087e+07
     - 1.503e+07
     - 1.596e+07
     - 9.832e+06
     - 1.785e+07
   * - tail_v
     - 0.3805
     - 0.349
     - 0.3879
     - 0.395
     - 0.3533
     - 0.4115
     - 0.3384
     - 0.3993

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
     - 0.002109, 0.0004625
     - 0.001293, 0.0002353
     - 0.00364, 0.0009553
     - 0.00227, 0.0004973
     - 0.001742, 0.000386
     - 0.003723, 0.0009638
     - 0.001191, 0.0002257
     - 0.003821, 0.0009851
   * - clamp_ua
     - 0.000968, 0.0002481
     - 0.000765, 0.000184
     - 0.001166, 0.0003181
     - 0.001167, 0.0003114
     - 0.0007538, 0.0001864
     - 0.001177, 0.0003162
     - 0.0007407, 0.0001811
     - 0.001198, 0.0003222
   * - iboost
     - -2.109e-09, -4.625e-10
     - -1.293e-09, -2.353e-10
     - -3.64e-09, -9.553e-10
     - -2.27e-09, -4.973e-10
     - -1.742e-09, -3.86e-10
     - -3.723e-09, -9.638e-10
     - -1.191e-09, -2.257e-10
     - -3.821e-09, -9.851e-10
   * - iclamp
     - -9.68e-10, -2.481e-10
     - -7.65e-10, -1.84e-10
     - -1.166e-09, -3.181e-10
     - -1.167e-09, -3.114e-10
     - -7.538e-10, -1.864e-10
     - -1.177e-09, -3.162e-10
     - -7.407e-10, -1.811e-10
     - -1.198e-09, -3.222e-10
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
     - 22.85, 27.64
     - 17.64, 21.66
     - 29.62, 34.85
     - 21.91, 26.77
     - 24.08, 28.41
     - 28.65, 34.19
     - 23.11, 27.61
     - 22.68, 27.56
   * - ivin
     - -0.0001229, -0.002028
     - -0.0001176, -0.002022
     - -0.0001296, -0.002035
     - -0.0001219, -0.002027
     - -0.0001241, -0.002028
     - -0.0001287, -0.002034
     - -0.0001231, -0.002028
     - -0.0001227, -0.002028
   * - vout
     - 1.202, 1.2
     - 1.201, 1.199
     - 1.203, 1.201
     - 1.202, 1.2
     - 1.202, 1.201
     - 1.202, 1.2
     - 1.2, 1.199
     - 1.204, 1.202
   * - vout_heavy
     - 1.2
     - 1.199
     - 1.201
     - 1.2
     - 1.201
     - 1.2
     - 1.199
     - 1.202
   * - vout_light
     - 1.202
     - 1.201
     - 1.203
     - 1.202
     - 1.202
     - 1.202
     - 1.2
     - 1.204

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
   * - t_wake_heavy_us
     - 2.402
     - 4.059
     - 1.262
     - 3.061
     - 1.727
     - 1.615
     - 2.487
     - 2.339
   * - t_wake_light_us
     - 2.991
     - 3.459
     - 3.524
     - 3.617
     - 2.363
     - 3.545
     - 2.002
     - 4.293
   * - t_wake_us
     - 2.311
     - 4.069
     - 1.044
     - 2.978
     - 1.636
     - 1.419
     - 2.431
     - 2.191
   * - ten_half
     - 1.005e-06
     - 1.005e-06
     - 1.005e-06
     - 1.005e-06
     - 1.005e-06
     - 1.005e-06
     - 1.005e-06
     - 1.005e-06
   * - vout_min_light
     - 1.201
     - 1.201
     - 1.193
     - 1.201
     - 1.202
     - 1.196
     - 1.2
     - 1.204
   * - vout_peak
     - 1.201
     - 1.2
     - 1.206
     - 1.201
     - 1.202
     - 1.203
     - 1.2
     - 1.203
   * - vout_peak_light
     - 1.226
     - 1.202
     - 1.287
     - 1.226
     - 1.227
     - 1.264
     - 1.213
     - 1.245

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
     - 122.5
     - 115.5
     - 123.5
     - 152.2
     - 92.22
     - 123.6
     - 94.03
     - 150.8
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
     - 98.05
     - 87.72
     - 104.3
     - 122.4
     - 73.26
     - 106.1
     - 77.11
     - 116.5
   * - vout_before
     - 1.202
     - 1.201
     - 1.203
     - 1.202
     - 1.202
     - 1.202
     - 1.2
     - 1.204
   * - vout_heavy
     - 1.2
     - 1.199
     - 1.201
     - 1.2
     - 1.201
     - 1.2
     - 1.199
     - 1.202
   * - vout_high
     - 1.323
     - 1.315
     - 1.325
     - 1.352
     - 1.293
     - 1.324
     - 1.293
     - 1.352
   * - vout_low
     - 1.104
     - 1.113
     - 1.099
     - 1.079
     - 1.129
     - 1.096
     - 1.123
     - 1.088

release
~~~~~~~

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
   * - vout_release
     - 1.201
     - 1.2
     - 1.203
     - 1.201
     - 1.202
     - 1.202
     - 1.2
     - 1.203
   * - vout_release_high
     - 1.323
     - 1.315
     - 1.326
     - 1.353
     - 1.293
     - 1.325
     - 1.294
     - 1.353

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
     - 72, 72.47, 72.26, 72.56
     - 72.8, 72.23, 73.65, 73.56
     - 71.88, 71.82, 70.62, 71.07
     - 72.39, 72.71, 72.95, 73.14
     - 72.36, 71.93, 70.93, 71.36
     - 71.43, 70.47, 70.65, 70.8
     - 73.91, 73.37, 74.69, 74.59
     - 71.17, 72.03, 69.93, 70.75
   * - pm_deg
     - 65.1, 84.09
     - 73.04, 85.26
     - 56.32, 82.59
     - 66.15, 84.57
     - 64.95, 83.66
     - 56.87, 82.54
     - 65.05, 83.28
     - 65.99, 84.77
   * - pm_middle_deg
     - 80.6, 82.94
     - 83.27, 84.63
     - 77.23, 80.78
     - 81.18, 83.44
     - 80.36, 82.6
     - 77.22, 80.73
     - 79.94, 82.19
     - 81.42, 83.67
   * - unity_khz
     - 114.2, 189.4
     - 92.32, 155.8
     - 140.2, 231.7
     - 92.92, 154.2
     - 144.6, 235.8
     - 138.1, 231.5
     - 143.9, 238.1
     - 92.64, 154
