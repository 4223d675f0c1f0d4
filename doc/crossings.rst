.. Written by benches/crossings.py (make crossings) at 2da86d4; do not edit.

.. list-table:: Worst figures at each crossing, from make crossings
   :header-rows: 1

   * - crossing
     - code
     - fc_mhz
     - centre_error_pct
     - ripple_db
     - irr_db
     - gain_db
     - gain_step_error_db
     - gain_fc_error_pct
     - gain_ripple_db
     - gain_irr_db
     - gain_noise_top_nv
     - pm_deg
     - cm_pm_deg
     - gm_db
     - cm_gm_db
     - tail_margin_mv
     - driver_delay_ns
     - centre_within_2pct
   * - ss:high:125:1.62
     - 0
     - 6.468
     - 1.057
     - 0.5501
     - 60.64
     - -1.496
     - 0.02104
     - 1.445
     - 0.6459
     - 60.3
     - 21.34
     - 69.13
     - 59.49
     - 13.33
     - 14.78
     - 66.62
     - 0.7829
     - yes
   * - ff:high:125:1.62
     - 0
     - 6.343
     - -0.8977
     - 0.5259
     - 60.37
     - -1.638
     - 0.08592
     - 0.8977
     - 0.5526
     - 59.95
     - 21.48
     - 68.79
     - 64.72
     - 13.61
     - 14.8
     - 107.8
     - 0.7132
     - yes
   * - ff:low:125:1.62
     - 21
     - 6.393
     - -0.1128
     - 0.5447
     - 60.85
     - -1.117
     - 0.1408
     - 0.3352
     - 0.5447
     - 60.57
     - 21.21
     - 66.74
     - 53.45
     - 13.28
     - 11.07
     - 73.07
     - 0.7123
     - yes
   * - ss:low:-40:1.62
     - 26
     - 6.439
     - 0.6039
     - 0.4756
     - 60.8
     - -1.376
     - 0.06562
     - 0.6038
     - 0.4756
     - 60.65
     - 15.26
     - 65.56
     - 55.87
     - 13.19
     - 14.16
     - 55.37
     - 0.8175
     - yes
   * - ff:high:125:1.98
     - 0
     - 6.346
     - -0.8498
     - 0.6012
     - 60.33
     - -1.675
     - 0.08547
     - 0.8499
     - 0.6012
     - 59.9
     - 21.27
     - 68.97
     - 69.97
     - 12.91
     - 17.19
     - 252.4
     - 0.614
     - yes
   * - tt:high:125:1.8
     - 0
     - 6.417
     - 0.2587
     - 0.5572
     - 60.61
     - -1.438
     - 0.02385
     - 0.6587
     - 0.5668
     - 60.29
     - 21.13
     - 68.72
     - 66.54
     - 13.1
     - 16.01
     - 154.5
     - 0.6599
     - yes
   * - tt:nom:27:1.98:1.62
     - 11
     - 6.391
     - -0.1413
     - 0.4412
     - 60.88
     - -1.211
     - 0.03528
     - 0.1413
     - 0.4412
     - 60.66
     - 17.4
     - 67.34
     - 65.98
     - 13.25
     - 16.86
     - 229.9
     - 0.5256
     - yes
   * - tt:nom:27:1.62:1.98
     - 11
     - 6.381
     - -0.2916
     - 0.4433
     - 60.9
     - -1.209
     - 0.04953
     - 0.3039
     - 0.4433
     - 60.68
     - 17.69
     - 67.59
     - 59.59
     - 13.23
     - 14.67
     - 85.98
     - 0.6685
     - yes
   * - ss:high:-40:1.98:1.62
     - 3
     - 6.411
     - 0.1698
     - 0.5587
     - 60.75
     - -1.376
     - 0.01807
     - 0.48
     - 0.5587
     - 60.54
     - 14.98
     - 70.86
     - 69.14
     - 13.71
     - 19.37
     - 222.5
     - 0.5638
     - yes
   * - ff:low:125:1.62:1.98
     - 21
     - 6.393
     - -0.1128
     - 0.5447
     - 60.85
     - -1.117
     - 0.1408
     - 0.3352
     - 0.5447
     - 60.57
     - 21.21
     - 66.74
     - 53.45
     - 13.28
     - 11.07
     - 73.07
     - 0.7123
     - yes
