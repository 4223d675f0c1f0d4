.. Written by benches/crossings.py (make crossings) at 0cbdc7d; do not edit.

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
     - 1
     - 6.277
     - -1.917
     - 1.03
     - 60.55
     - -1.753
     - 0.1269
     - 1.917
     - 1.03
     - 60.44
     - 21.2
     - 65.35
     - 58.53
     - 14.58
     - 14.78
     - 81.65
     - 0.8245
     - yes
   * - ff:high:125:1.62
     - 0
     - 6.353
     - -0.74
     - 0.908
     - 59.86
     - -2.096
     - 0.04429
     - 0.74
     - 0.908
     - 59.54
     - 21.33
     - 65.05
     - 66.75
     - 15.11
     - 15.78
     - 134.8
     - 0.7625
     - yes
   * - ff:low:125:1.62
     - 22
     - 6.366
     - -0.5291
     - 0.5376
     - 61.08
     - -0.8171
     - 0.07108
     - 0.8135
     - 0.5376
     - 61
     - 20.86
     - 59.51
     - 55.24
     - 15.15
     - 11.88
     - 92.45
     - 0.7616
     - yes
   * - ss:low:-40:1.62
     - 27
     - 6.435
     - 0.5455
     - 0.53
     - 61.12
     - -0.9967
     - 0.02886
     - 0.5454
     - 0.53
     - 61.12
     - 15.33
     - 61.33
     - 52.7
     - 14.96
     - 13.03
     - 66.77
     - 0.8351
     - yes
   * - ff:high:125:1.98
     - 0
     - 6.35
     - -0.7772
     - 1.005
     - 59.73
     - -2.198
     - 0.04874
     - 0.7772
     - 1.005
     - 59.38
     - 21.19
     - 64.23
     - 68.55
     - 14.71
     - 16.29
     - 292.7
     - 0.66
     - yes
   * - tt:high:125:1.8
     - 0
     - 6.439
     - 0.6097
     - 0.8244
     - 60.09
     - -1.878
     - 0.06814
     - 0.9694
     - 0.8244
     - 59.83
     - 20.84
     - 64.09
     - 65.64
     - 14.57
     - 16.36
     - 183.4
     - 0.7013
     - yes
   * - tt:nom:27:1.98:1.62
     - 11
     - 6.444
     - 0.693
     - 0.4823
     - 61.02
     - -0.9997
     - 0.03559
     - 0.693
     - 0.4833
     - 60.9
     - 17.07
     - 59.44
     - 63.02
     - 15.39
     - 15.66
     - 256.3
     - 0.5457
     - yes
   * - tt:nom:27:1.62:1.98
     - 11
     - 6.436
     - 0.555
     - 0.4623
     - 61.04
     - -0.9605
     - 0.02994
     - 0.555
     - 0.4642
     - 60.98
     - 17.4
     - 61.15
     - 57.95
     - 14.69
     - 14.91
     - 102
     - 0.6868
     - yes
   * - ss:high:-40:1.98:1.62
     - 3
     - 6.428
     - 0.4323
     - 0.6567
     - 60.63
     - -1.392
     - 0.09419
     - 0.6974
     - 0.6567
     - 60.49
     - 14.77
     - 64.61
     - 66.47
     - 15.27
     - 18.19
     - 244.1
     - 0.5746
     - yes
   * - ff:low:125:1.62:1.98
     - 22
     - 6.366
     - -0.5291
     - 0.5376
     - 61.08
     - -0.8171
     - 0.07107
     - 0.8135
     - 0.5376
     - 61
     - 20.86
     - 59.51
     - 55.24
     - 15.15
     - 11.88
     - 92.45
     - 0.7616
     - yes
