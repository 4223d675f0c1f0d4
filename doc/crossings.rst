.. Written by benches/crossings.py (make crossings) at e691a42; do not edit.

.. list-table:: Worst figures at each crossing, from make crossings
   :header-rows: 1

   * - crossing
     - code
     - fc_mhz
     - centre_error_pct
     - ripple_db
     - irr_db
     - gain_db
     - pm_deg
     - cm_pm_deg
     - gm_db
     - cm_gm_db
     - tail_margin_mv
     - driver_delay_ns
     - centre_within_2pct
   * - ss:high:125:1.62
     - 0
     - 6.47
     - 1.087
     - 0.6139
     - 60.38
     - -1.473
     - 63.86
     - 57.64
     - 14.56
     - 14.42
     - 67.09
     - 0.7829
     - yes
   * - ff:high:125:1.62
     - 0
     - 6.337
     - -0.9792
     - 0.6037
     - 60.06
     - -1.712
     - 63.95
     - 64.84
     - 14.05
     - 14.63
     - 108.5
     - 0.7132
     - yes
   * - ff:low:125:1.62
     - 21
     - 6.37
     - -0.473
     - 0.4893
     - 60.67
     - -1.302
     - 60.96
     - 53.07
     - 12.98
     - 10.77
     - 73.71
     - 0.7123
     - yes
   * - ss:low:-40:1.62
     - 26
     - 6.42
     - 0.3056
     - 0.5035
     - 60.66
     - -1.372
     - 62.17
     - 54.15
     - 13.45
     - 13.89
     - 55.69
     - 0.8175
     - yes
   * - ff:high:125:1.98
     - 0
     - 6.339
     - -0.9508
     - 0.598
     - 60.02
     - -1.791
     - 64.12
     - 69.38
     - 14.37
     - 17.12
     - 253.6
     - 0.614
     - yes
   * - tt:high:125:1.8
     - 0
     - 6.416
     - 0.2548
     - 0.56
     - 60.33
     - -1.548
     - 63.55
     - 65.73
     - 14.44
     - 15.94
     - 155.3
     - 0.6599
     - yes
   * - tt:nom:27:1.98:1.62
     - 11
     - 6.379
     - -0.3298
     - 0.4688
     - 60.69
     - -1.385
     - 63.09
     - 64.24
     - 13.65
     - 16.73
     - 230.6
     - 0.5256
     - yes
   * - tt:nom:27:1.62:1.98
     - 11
     - 6.369
     - -0.477
     - 0.4496
     - 60.7
     - -1.329
     - 63.34
     - 58.09
     - 13.37
     - 14.29
     - 86.43
     - 0.6685
     - yes
   * - ss:high:-40:1.98:1.62
     - 3
     - 6.412
     - 0.1806
     - 0.4775
     - 60.53
     - -1.522
     - 65.29
     - 67.06
     - 15.06
     - 18.89
     - 223
     - 0.5638
     - yes
   * - ff:low:125:1.62:1.98
     - 21
     - 6.37
     - -0.473
     - 0.4893
     - 60.67
     - -1.302
     - 60.96
     - 53.07
     - 12.98
     - 10.77
     - 73.71
     - 0.7123
     - yes
