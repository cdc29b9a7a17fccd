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
leaves less margin than every CI corner is marked worse.

.. list-table::
   :header-rows: 1

   * - Row
     - Case
     - Figure
     - Margin
     - Verdict
   * - output
     - slow_hot
     - 1.198, 1.2
     - 0.04782 (CI 0.02023)
     - no worse
   * - output
     - fast_cold
     - 1.202, 1.201
     - 0.04848 (CI 0.02023)
     - no worse
   * - output
     - fast_hot_low
     - 1.169, 1.2
     - 0.01865 (CI 0.02023)
     - worse
   * - output
     - slow_passives_low
     - 1.2, 1.199
     - 0.04917 (CI 0.02023)
     - no worse
   * - output
     - fast_passives_high
     - 1.2, 1.201
     - 0.04851 (CI 0.02023)
     - no worse
   * - output_mismatch
     - slow_hot
     - 1.198, 1.2
     - 0.04782 (CI 0.02023)
     - no worse
   * - output_mismatch
     - fast_cold
     - 1.202, 1.201
     - 0.04848 (CI 0.02023)
     - no worse
   * - output_mismatch
     - fast_hot_low
     - 1.169, 1.2
     - 0.01865 (CI 0.02023)
     - worse
   * - output_mismatch
     - slow_passives_low
     - 1.2, 1.199
     - 0.04917 (CI 0.02023)
     - no worse
   * - output_mismatch
     - fast_passives_high
     - 1.2, 1.201
     - 0.04851 (CI 0.02023)
     - no worse
   * - wakeup
     - slow_hot
     - 3.147
     - 1.853 (CI 1.859)
     - worse
   * - wakeup
     - fast_cold
     - 1.403
     - 3.597 (CI 1.859)
     - no worse
   * - wakeup
     - fast_hot_low
     - 1.871
     - 3.129 (CI 1.859)
     - no worse
   * - wakeup
     - slow_passives_low
     - 1.553
     - 3.447 (CI 1.859)
     - no worse
   * - wakeup
     - fast_passives_high
     - 2.732
     - 2.268 (CI 1.859)
     - no worse
   * - undershoot
     - slow_hot
     - 131.4
     - 68.62 (CI 86.35)
     - worse
   * - undershoot
     - fast_cold
     - 87.91
     - 112.1 (CI 86.35)
     - no worse
   * - undershoot
     - fast_hot_low
     - 86.1
     - 113.9 (CI 86.35)
     - no worse
   * - undershoot
     - slow_passives_low
     - 87.83
     - 112.2 (CI 86.35)
     - no worse
   * - undershoot
     - fast_passives_high
     - 133
     - 67.01 (CI 86.35)
     - worse
   * - phase_margin
     - slow_hot
     - 65.21, 85.28
     - 20.21 (CI 10.56)
     - no worse
   * - phase_margin
     - fast_cold
     - 63.62, 84.08
     - 18.62 (CI 10.56)
     - no worse
   * - phase_margin
     - fast_hot_low
     - 56.11, 83.3
     - 11.11 (CI 10.56)
     - no worse
   * - phase_margin
     - slow_passives_low
     - 63.24, 83.84
     - 18.24 (CI 10.56)
     - no worse
   * - phase_margin
     - fast_passives_high
     - 65.43, 85.43
     - 20.43 (CI 10.56)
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
     - 1.33
     - -0.0301 (CI -0.09085)
     - missed
   * - vout_peak_wakeup_light
     - fast_cold
     - 1.26
     - 0.03961 (CI -0.09085)
     - no worse
   * - vout_peak_wakeup_light
     - fast_hot_low
     - 1.385
     - -0.08485 (CI -0.09085)
     - missed
   * - vout_peak_wakeup_light
     - slow_passives_low
     - 1.264
     - 0.0359 (CI -0.09085)
     - no worse
   * - vout_peak_wakeup_light
     - fast_passives_high
     - 1.325
     - -0.02512 (CI -0.09085)
     - missed
   * - boost_current_slow
     - slow_hot
     - 44.89
     - 16.89 (CI 8.068)
     - no worse
   * - boost_current_slow
     - fast_cold
     - 50.61
     - 22.61 (CI 8.068)
     - no worse
   * - boost_current_slow
     - fast_hot_low
     - 60.65
     - 32.65 (CI 8.068)
     - no worse
   * - boost_current_slow
     - slow_passives_low
     - 45.44
     - 17.44 (CI 8.068)
     - no worse
   * - boost_current_slow
     - fast_passives_high
     - 50.71
     - 22.71 (CI 8.068)
     - no worse
   * - tail_headroom_slow
     - slow_hot
     - 0.4128
     - 0.2628 (CI 0.2021)
     - no worse
   * - tail_headroom_slow
     - fast_cold
     - 0.3769
     - 0.2269 (CI 0.2021)
     - no worse
   * - tail_headroom_slow
     - fast_hot_low
     - 0.4351
     - 0.2851 (CI 0.2021)
     - no worse
   * - tail_headroom_slow
     - slow_passives_low
     - 0.3417
     - 0.1917 (CI 0.2021)
     - worse
   * - tail_headroom_slow
     - fast_passives_high
     - 0.4484
     - 0.2984 (CI 0.2021)
     - no worse
   * - boost_settled
     - slow_hot
     - 7.455e-05, 7.455e-05
     - 0.9999 (CI 0.9998)
     - no worse
   * - boost_settled
     - fast_cold
     - 2.082e-05, 2.082e-05
     - 1 (CI 0.9998)
     - no worse
   * - boost_settled
     - fast_hot_low
     - 0.0001559, 0.0001555
     - 0.9998 (CI 0.9998)
     - no worse
   * - boost_settled
     - slow_passives_low
     - 2.08e-05, 2.08e-05
     - 1 (CI 0.9998)
     - no worse
   * - boost_settled
     - fast_passives_high
     - 0.0001557, 0.0001557
     - 0.9998 (CI 0.9998)
     - no worse
   * - lift_settled
     - slow_hot
     - 0.001904, 0.0007684
     - 0.9981 (CI 0.992)
     - no worse
   * - lift_settled
     - fast_cold
     - 0.001179, 0.0004561
     - 0.9988 (CI 0.992)
     - no worse
   * - lift_settled
     - fast_hot_low
     - 0.008156, 0.001367
     - 0.9918 (CI 0.992)
     - worse
   * - lift_settled
     - slow_passives_low
     - 0.001161, 0.0004306
     - 0.9988 (CI 0.992)
     - no worse
   * - lift_settled
     - fast_passives_high
     - 0.002371, 0.001172
     - 0.9976 (CI 0.992)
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
     - 1.008e-06
     - 7.464e-07
     - 1.335e-06
     - 1.005e-06
     - 9.985e-07
     - 1.31e-06
     - 1.021e-06
     - 9.812e-07
   * - amppeak
     - 1.803e-06
     - 1.143e-06
     - 2.607e-06
     - 1.555e-06
     - 2.231e-06
     - 2.114e-06
     - 1.479e-06
     - 2.066e-06
   * - ampramp
     - 1.008e-06
     - 7.464e-07
     - 1.335e-06
     - 1.005e-06
     - 9.985e-07
     - 1.31e-06
     - 1.021e-06
     - 9.812e-07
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
     - 1.803
     - 1.143
     - 2.607
     - 1.555
     - 2.231
     - 2.114
     - 1.479
     - 2.066
   * - iamp_ramp_ua
     - 1.008
     - 0.7464
     - 1.335
     - 1.005
     - 0.9985
     - 1.31
     - 1.021
     - 0.9812
   * - iamp_ua
     - 1.008
     - 0.7464
     - 1.335
     - 1.005
     - 0.9985
     - 1.31
     - 1.021
     - 0.9812
   * - idd
     - 2.016e-06
     - 1.495e-06
     - 2.676e-06
     - 2.011e-06
     - 1.997e-06
     - 2.626e-06
     - 2.045e-06
     - 1.967e-06
   * - idd_ua
     - 2.016
     - 1.495
     - 2.676
     - 2.011
     - 1.997
     - 2.626
     - 2.045
     - 1.967
   * - ipg_ua
     - 0.5039
     - 0.3731
     - 0.6676
     - 0.5024
     - 0.4992
     - 0.6547
     - 0.5102
     - 0.4906
   * - ishdn_na
     - 0.05582
     - 0.02296
     - 7.343
     - 0.207
     - 0.03347
     - 5.9
     - 0.02296
     - 7.343
   * - istart
     - 1.377e-11
     - 3.479e-12
     - 2.708e-09
     - 4.898e-11
     - 4.398e-12
     - none
     - none
     - none
   * - istart_na
     - 0.01377
     - 0.003479
     - 2.708
     - 0.04898
     - 0.004398
     - none
     - none
     - none
   * - pg
     - 5.039e-07
     - 3.731e-07
     - 6.676e-07
     - 5.024e-07
     - 4.992e-07
     - 6.547e-07
     - 5.102e-07
     - 4.906e-07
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
     - 2.246e-06
     - 2.41e-06
     - 2.183e-06
     - 2.261e-06
     - 2.215e-06
     - 2.185e-06
     - 2.285e-06
     - 2.22e-06
   * - settledramp
     - 6.834e-06
     - 8.155e-06
     - 6.128e-06
     - 6.865e-06
     - 7.362e-06
     - 6.907e-06
     - 8.07e-06
     - 5.901e-06
   * - shutdown
     - -5.582e-11
     - -2.296e-11
     - -7.343e-09
     - -2.07e-10
     - -3.347e-11
     - -5.9e-09
     - -2.296e-11
     - -7.343e-09
   * - t_ramp_us
     - -2.666
     - -1.345
     - -3.372
     - -2.635
     - -2.138
     - -2.593
     - -1.43
     - -3.599
   * - t_start_us
     - 0.2406
     - 0.405
     - 0.1781
     - 0.2558
     - 0.2097
     - 0.1798
     - 0.2803
     - 0.2154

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
     - 50.91
     - 50.29
     - 50.59
     - 52.01
     - 49.47
     - 50.07
     - 51.05
     - 50.06
   * - boost_ua
     - 48.84
     - 36.07
     - 61.64
     - 44.89
     - 50.61
     - 60.65
     - 45.44
     - 50.71
   * - fu_hz
     - 1.693e+05
     - 1.318e+05
     - 2.188e+05
     - 1.37e+05
     - 2.127e+05
     - 2.157e+05
     - 2.188e+05
     - 1.341e+05
   * - lift_ua
     - 9.108
     - 7.967
     - 10.7
     - 7.821
     - 10.82
     - 10.31
     - 9.989
     - 8.519
   * - offset_mv
     - 0.4003
     - 0.3781
     - 0.2734
     - 0.3309
     - 0.4489
     - 0.3392
     - 0.282
     - 0.3733
   * - p1_hz
     - 481.9
     - 402.6
     - 647.7
     - 343.7
     - 715.3
     - 677.8
     - 614.3
     - 420.9
   * - p2_hz
     - 1.938e+07
     - 1.522e+07
     - 2.388e+07
     - 1.809e+07
     - 2.052e+07
     - 2.303e+07
     - 2.054e+07
     - 1.812e+07
   * - tail_v
     - 0.3991
     - 0.3521
     - 0.4352
     - 0.4128
     - 0.3769
     - 0.4351
     - 0.3417
     - 0.4484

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
     - 2.343e-05, 2.343e-05
     - 2.08e-05, 2.08e-05
     - 0.0001565, 0.0001558
     - 7.455e-05, 7.455e-05
     - 2.082e-05, 2.082e-05
     - 0.0001559, 0.0001555
     - 2.08e-05, 2.08e-05
     - 0.0001557, 0.0001557
   * - iboost
     - -2.343e-11, -2.343e-11
     - -2.08e-11, -2.08e-11
     - -1.565e-10, -1.558e-10
     - -7.455e-11, -7.455e-11
     - -2.082e-11, -2.082e-11
     - -1.559e-10, -1.555e-10
     - -2.08e-11, -2.08e-11
     - -1.557e-10, -1.557e-10
   * - ilift
     - 1.366e-09, 5.347e-10
     - 9.82e-10, 4.092e-10
     - 8.004e-09, 1.459e-09
     - 1.904e-09, 7.684e-10
     - 1.179e-09, 4.561e-10
     - 8.156e-09, 1.367e-09
     - 1.161e-09, 4.306e-10
     - 2.371e-09, 1.172e-09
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
     - 18.99, 18.39
     - 14.69, 14.67
     - 32.81, 23.38
     - 18.38, 17.41
     - 19.75, 19.71
     - 29.12, 22.43
     - 19.21, 19.16
     - 18.8, 18
   * - ivin
     - -0.000119, -0.002018
     - -0.0001147, -0.002015
     - -0.0001328, -0.002023
     - -0.0001184, -0.002017
     - -0.0001197, -0.00202
     - -0.0001291, -0.002022
     - -0.0001192, -0.002019
     - -0.0001188, -0.002018
   * - lift_ua
     - 0.001366, 0.0005347
     - 0.000982, 0.0004092
     - 0.008004, 0.001459
     - 0.001904, 0.0007684
     - 0.001179, 0.0004561
     - 0.008156, 0.001367
     - 0.001161, 0.0004306
     - 0.002371, 0.001172
   * - vout
     - 1.201, 1.2
     - 1.2, 1.199
     - 1.17, 1.201
     - 1.198, 1.2
     - 1.202, 1.201
     - 1.169, 1.2
     - 1.2, 1.199
     - 1.2, 1.201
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
     - 1.17
     - 1.198
     - 1.202
     - 1.169
     - 1.2
     - 1.2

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
     - 2.075
     - 3.141
     - 1.793
     - 3.147
     - 1.403
     - 1.871
     - 1.553
     - 2.732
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
     - 1.227
     - 1.199
     - 1.317
     - 1.248
     - 1.201
     - 1.311
     - 1.203
     - 1.242
   * - vout_peak_light
     - 1.3
     - 1.22
     - 1.391
     - 1.33
     - 1.26
     - 1.385
     - 1.264
     - 1.325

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
     - 83.1
     - 56.96
     - 118.4
     - 127.8
     - 51.02
     - 115.6
     - 53.97
     - 115.9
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
     - 113.6
     - 99.22
     - 85.38
     - 131.4
     - 87.91
     - 86.1
     - 87.83
     - 133
   * - vout_before
     - 1.201
     - 1.2
     - 1.17
     - 1.198
     - 1.202
     - 1.168
     - 1.2
     - 1.2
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
     - 1.283
     - 1.256
     - 1.32
     - 1.328
     - 1.252
     - 1.316
     - 1.253
     - 1.317
   * - vout_low
     - 1.087
     - 1.101
     - 1.084
     - 1.066
     - 1.114
     - 1.082
     - 1.112
     - 1.067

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
     - 72.99, 72.73
     - 73.15, 71.65
     - 71.54, 72.33
     - 73.79, 72.67
     - 71.64, 71.92
     - 71.09, 70.9
     - 74.38, 72.76
     - 70.8, 71.42
   * - phase_unity
     - -116.1, -95.28
     - -108.1, -94.25
     - -124.4, -96.8
     - -114.8, -94.72
     - -116.4, -95.92
     - -123.9, -96.7
     - -116.8, -96.16
     - -114.6, -94.57
   * - pm_deg
     - 63.93, 84.72
     - 71.95, 85.75
     - 55.56, 83.2
     - 65.21, 85.28
     - 63.62, 84.08
     - 56.11, 83.3
     - 63.24, 83.84
     - 65.43, 85.43
   * - unity
     - 1.148e+05, 1.243e+05
     - 9.307e+04, 9.575e+04
     - 1.384e+05, 1.62e+05
     - 9.321e+04, 9.97e+04
     - 1.454e+05, 1.579e+05
     - 1.364e+05, 1.577e+05
     - 1.48e+05, 1.599e+05
     - 9.128e+04, 9.844e+04
   * - unity_khz
     - 114.8, 124.3
     - 93.07, 95.75
     - 138.4, 162
     - 93.21, 99.7
     - 145.4, 157.9
     - 136.4, 157.7
     - 148, 159.9
     - 91.28, 98.44
