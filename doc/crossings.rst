.. Written by benches/crossings.py (make crossings) at 278ffd1; do not edit.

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
     - 6.466
     - 1.035
     - 0.7413
     - 59.88
     - -2.065
     - 0.03723
     - 1.338
     - 0.7413
     - 59.55
     - 22.06
     - 66.04
     - 61.38
     - 14.81
     - 17.18
     - 66.62
     - 0.8245
     - yes
   * - ff:high:125:1.62
     - 0
     - 6.339
     - -0.9547
     - 0.9266
     - 59.69
     - -2.152
     - 0.07183
     - 0.9547
     - 0.9266
     - 59.3
     - 22.17
     - 65.37
     - 66.25
     - 15.3
     - 17.64
     - 107.8
     - 0.7625
     - yes
   * - ff:low:125:1.62
     - 21
     - 6.457
     - 0.8939
     - 0.5663
     - 60.79
     - -0.9637
     - 0.1388
     - 0.8939
     - 0.5663
     - 60.52
     - 21.6
     - 60.24
     - 55.19
     - 15.35
     - 13.24
     - 73.07
     - 0.7616
     - yes
   * - ss:low:-40:1.62
     - 27
     - 6.416
     - 0.2536
     - 0.5377
     - 60.91
     - -1.144
     - 0.07631
     - 0.2536
     - 0.5377
     - 60.83
     - 15.7
     - 61.67
     - 57.83
     - 14.11
     - 16.78
     - 55.37
     - 0.8351
     - yes
   * - ff:high:125:1.98
     - 0
     - 6.34
     - -0.9327
     - 1
     - 59.66
     - -2.2
     - 0.06928
     - 0.9326
     - 1
     - 59.26
     - 21.94
     - 64.51
     - 70.88
     - 14.91
     - 19.04
     - 252.4
     - 0.66
     - yes
   * - tt:high:125:1.8
     - 0
     - 6.413
     - 0.21
     - 0.8115
     - 59.95
     - -1.989
     - 0.04331
     - 0.5143
     - 0.8115
     - 59.65
     - 21.82
     - 62.99
     - 67.9
     - 14.9
     - 18.6
     - 154.5
     - 0.7013
     - yes
   * - tt:nom:27:1.98:1.62
     - 11
     - 6.419
     - 0.3002
     - 0.4578
     - 60.79
     - -1.106
     - 0.04237
     - 0.3001
     - 0.4578
     - 60.64
     - 17.76
     - 60.1
     - 66.88
     - 15.74
     - 18.98
     - 229.9
     - 0.5457
     - yes
   * - tt:nom:27:1.62:1.98
     - 11
     - 6.41
     - 0.1506
     - 0.439
     - 60.76
     - -1.103
     - 0.05263
     - 0.1506
     - 0.439
     - 60.61
     - 18.08
     - 61.82
     - 61.13
     - 14.96
     - 17.51
     - 85.98
     - 0.6868
     - yes
   * - ss:high:-40:1.98:1.62
     - 3
     - 6.404
     - 0.06328
     - 0.6301
     - 60.53
     - -1.502
     - 0.03137
     - 0.2873
     - 0.6301
     - 60.37
     - 15.34
     - 65
     - 70.17
     - 15.61
     - 21.76
     - 222.5
     - 0.5746
     - yes
   * - ff:low:125:1.62:1.98
     - 21
     - 6.457
     - 0.8939
     - 0.5663
     - 60.79
     - -0.9637
     - 0.1388
     - 0.8939
     - 0.5663
     - 60.52
     - 21.6
     - 60.24
     - 55.19
     - 15.35
     - 13.24
     - 73.07
     - 0.7616
     - yes
