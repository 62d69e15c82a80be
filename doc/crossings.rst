Range crossings
===============

This file is written by doc/crossings.py from the logs of ``make crossings``. The
shortest bench of each block of the single column and of the row ran once, without
mismatch, at the four crossings of the supply, temperature and passive ranges
below, on commit d3e5a435d24d. Each run's closing line from signoff read:
Schematic of bias, comparator; Schematic of comparator, bias, ramp_driver, column_bias, column_ref.
The drawn cells were simulated from: ramp_core, extracted by the project.

An earlier run, on commit 265f083, put the pedestal outside its window at two
crossings, and one on commit 136c608 left the column bias loop with 56.8 degrees at
ss_cold_high_supply. The design failure notes give their causes and the fixes. The
saturation margins of the row's head at ff_hot_low_supply and ss_cold_low_passives,
whose rule is stated at ss_cold, are listed there and not mended.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDDA (V)
     - Temperature (C)
     - Resistors
     - Capacitors
   * - ss_cold_high_supply
     - ss
     - 1.9
     - -20
     - high
     - high
   * - ff_hot_low_supply
     - ff
     - 1.7
     - 85
     - low
     - low
   * - ss_cold_low_passives
     - ss
     - 1.7
     - -20
     - low
     - low
   * - ff_hot_high_passives
     - ff
     - 1.9
     - 85
     - high
     - high

Rows
----

A row that is missed at a crossing is marked missed.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_high_supply
     - ff_hot_low_supply
     - ss_cold_low_passives
     - ff_hot_high_passives
   * - azloop_pm (deg)
     - at least 60
     - 87.25
     - 85.94
     - 86.18
     - 86.34
   * - cmp_vds_margin (mV)
     - at least 50
     - 75.76
     - 119
     - 74.15
     - 121.8
   * - column_bias_pm (deg)
     - at least 60
     - 62.86
     - 76.63
     - 72.55
     - 71.17
   * - column_bias_vds_margin (mV)
     - at least 50
     - 81.86
     - 25.94 (missed)
     - 27.5 (missed)
     - 87.36
   * - column_ref_pm (deg)
     - at least 60
     - 67.09
     - 75.6
     - 70.79
     - 73.21
   * - column_ref_vds_margin (mV)
     - at least 50
     - 79.97
     - 25 (missed)
     - 27.38 (missed)
     - 84.66
   * - driver_vds_margin (mV)
     - at least 50
     - 79.38
     - 24.39 (missed)
     - 26.92 (missed)
     - 83.87
   * - input_noise (uV)
     - at most 250
     - 371.2 (missed)
     - 506 (missed)
     - 390.7 (missed)
     - 482.2 (missed)
   * - line_gain_margin (dB)
     - at least 10
     - 16.46
     - 20.26
     - 18.85
     - 18.7
   * - line_pm (deg)
     - at least 60
     - 73.38
     - 64.49
     - 68.09
     - 69.21
   * - line_ring (LSB)
     - at most 0.1
     - 0.0042
     - 0.0022
     - 0.0037
     - 0.0025
   * - opamp_pm (deg)
     - at least 60
     - 84.82
     - 67.75
     - 70.29
     - 83.08
   * - pedestal (LSB)
     - at least 12, at most 16
     - 13.69
     - 14.78
     - 13.41
     - 15.01
   * - row_kick (uV)
     - at most 20
     - 11.22
     - 12.47
     - 12.52
     - 11.28
   * - row_startup (us)
     - at most 20
     - 7.662
     - 5.543
     - 7.599
     - 5.563
   * - startup (us)
     - at most 20
     - 6.691
     - 4.59
     - 6.64
     - 4.616
   * - tail_current_short (%)
     - at most 3
     - 1.265
     - 1.063
     - 0.7873
     - 1.565

Figures
-------

A bench that printed no figure at a crossing is marked failed.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_high_supply
     - ff_hot_low_supply
     - ss_cold_low_passives
     - ff_hot_high_passives
   * - opamp.pm_deg
     - 84.819
     - 67.752
     - 70.293
     - 83.078
   * - opamp.gain_db
     - 80.217
     - 74.165
     - 70.548
     - 78.29
   * - opamp.ugf_mhz
     - 19.626
     - 14.697
     - 17.973
     - 14.743
   * - startup.settle_us
     - 6.6912
     - 4.59
     - 6.6396
     - 4.6156
   * - dac.idac_c0_ua
     - 1.3546
     - 1.3569
     - 1.3529
     - 1.3568
   * - dac.idac_c30_ua
     - 1.5716
     - 1.5897
     - 1.5697
     - 1.5896
   * - dac.idac_c63_ua
     - 1.8104
     - 1.8457
     - 1.8082
     - 1.8456
   * - ramp.slope_vus
     - 0.069482
     - 0.088966
     - 0.087844
     - 0.070274
   * - ramp.inl_lsb
     - 0.029743
     - 0.14675
     - 0.2202
     - 0.085728
   * - ramp.release_lsb
     - 0.0072515
     - 0.090587
     - 0.22067
     - 0.090211
   * - ramp.reset_error_lsb
     - 0.0086544
     - 0.004665
     - 0.0090478
     - 0.0039337
   * - ramp.idd_ramp_ua
     - 52.374
     - 52.398
     - 52.321
     - 52.461
   * - comparator.pedestal_lsb
     - 13.687
     - 14.775
     - 13.412
     - 15.012
   * - comparator.delay_zero_ns
     - 37.229
     - 33.12
     - 38.329
     - 34.364
   * - comparator.delay_full_ns
     - 36.248
     - 31.926
     - 38.025
     - 33.554
   * - comparator.offset_zero_mv
     - 1.4007
     - -1.2696
     - -0.20456
     - 0.36575
   * - comparator.vds_margin_mv
     - 75.76 and 2 more
     - 118.99 and 2 more
     - 74.154 and 2 more
     - 121.78 and 2 more
   * - comparator.converted
     - 1
     - 1
     - 1
     - 1
   * - azloop.pm_deg
     - 87.248
     - 85.942
     - 86.177
     - 86.341
   * - noise.vn_uv
     - 371.22
     - 506.03
     - 390.67
     - 482.2
   * - line.pm_deg
     - not printed
     - not printed
     - not printed
     - not printed
   * - line.gain_margin_db
     - not printed
     - not printed
     - not printed
     - not printed
   * - line.vds_margin_mv
     - not printed
     - not printed
     - not printed
     - not printed
   * - line.column_bias_vds_margin_mv
     - not printed
     - not printed
     - not printed
     - not printed
   * - line.column_ref_vds_margin_mv
     - not printed
     - not printed
     - not printed
     - not printed
   * - line_ring.ring_lsb
     - 0.0042
     - 0.0022
     - 0.0037
     - 0.0025
   * - bias_loops.column_bias_pm_deg
     - 62.86
     - 76.63
     - 72.55
     - 71.17
   * - bias_loops.column_ref_pm_deg
     - 67.09
     - 75.6
     - 70.79
     - 73.21
   * - row_kick.nb_kick_uv
     - 11.223
     - 12.473
     - 12.523
     - 11.28
   * - row_kick.nbc_kick_mv
     - 8.0452
     - 5.311
     - 8.0297
     - 5.4777
   * - row_kick.tail_change_pct
     - 11.117
     - 6.0166
     - 11.075
     - 6.2356
   * - row_startup.settle_us
     - 7.6619
     - 5.5431
     - 7.5993
     - 5.5633
   * - row_startup.line_level_mv
     - -3.0368
     - -0.60069
     - -2.953
     - -0.31289
   * - row_startup.tail_ua
     - 10.229
     - 10.324
     - 10.261
     - 10.202
