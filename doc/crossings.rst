.. Written by benches/crossings.py (make crossings) at 5dbe373; do not edit.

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
     - 6.326
     - -1.157
     - 0.7979
     - 60.23
     - -1.875
     - 0.04619
     - 1.157
     - 0.7979
     - 60.06
     - 21.95
     - 65.87
     - 61.3
     - 14.86
     - 17.14
     - 66.62
     - 0.8245
     - yes
   * - ff:high:125:1.62
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - trim failed: trim bench failed at ff:high:125:1.62: error: trim code 0 ends +3.29 dB from the 13.00 dB target; beyond 2.5 dB
   * - ff:low:125:1.62
     - 20
     - 6.433
     - 0.523
     - 0.5933
     - 60.8
     - -0.9367
     - 0.1409
     - 0.523
     - 0.5933
     - 60.55
     - 21.41
     - 60.23
     - 55.09
     - 15.35
     - 13.23
     - 73.07
     - 0.7616
     - yes
   * - ss:low:-40:1.62
     - 26
     - 6.366
     - -0.5264
     - 0.5644
     - 60.92
     - -1.105
     - 0.08756
     - 0.8773
     - 0.5644
     - 60.86
     - 15.59
     - 61.71
     - 57.74
     - 14.13
     - 16.75
     - 55.37
     - 0.8351
     - yes
   * - ff:high:125:1.98
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - trim failed: trim bench failed at ff:high:125:1.98: error: trim code 0 ends +3.16 dB from the 13.00 dB target; beyond 2.5 dB
   * - tt:high:125:1.8
     - 0
     - 6.274
     - -1.962
     - 1.069
     - 60.22
     - -1.825
     - 0.04039
     - 1.962
     - 1.069
     - 59.98
     - 21.73
     - 63.15
     - 67.85
     - 14.89
     - 18.56
     - 154.5
     - 0.7013
     - yes
   * - tt:nom:27:1.98:1.62
     - 10
     - 6.42
     - 0.3102
     - 0.4371
     - 60.8
     - -1.094
     - 0.04206
     - 0.3102
     - 0.4371
     - 60.64
     - 17.59
     - 60.24
     - 66.83
     - 15.74
     - 18.94
     - 229.9
     - 0.5457
     - yes
   * - tt:nom:27:1.62:1.98
     - 10
     - 6.411
     - 0.167
     - 0.4603
     - 60.76
     - -1.089
     - 0.05151
     - 0.167
     - 0.4603
     - 60.61
     - 17.91
     - 61.94
     - 61.06
     - 14.97
     - 17.46
     - 85.98
     - 0.6868
     - yes
   * - ss:high:-40:1.98:1.62
     - 2
     - 6.451
     - 0.8017
     - 0.6075
     - 60.44
     - -1.466
     - 0.03196
     - 1.047
     - 0.6075
     - 60.18
     - 15.18
     - 65.18
     - 70.14
     - 15.61
     - 21.69
     - 222.5
     - 0.5746
     - yes
   * - ff:low:125:1.62:1.98
     - 20
     - 6.433
     - 0.523
     - 0.5933
     - 60.8
     - -0.9367
     - 0.1409
     - 0.523
     - 0.5933
     - 60.55
     - 21.41
     - 60.23
     - 55.09
     - 15.35
     - 13.23
     - 73.07
     - 0.7616
     - yes
