.. Written by benches/crossings.py (make crossings); do not edit.

.. list-table:: Worst figures at each crossing, from make crossings
   :header-rows: 1

   * - crossing
     - code
     - fc_mhz
     - ripple_db
     - irr_db
     - gain_db
     - pm_deg
     - cm_pm_deg
     - tail_margin_mv
   * - ss:high:125:1.62
     - 0
     - 6.336
     - 0.9606
     - 61.15
     - -0.5278
     - 114.8
     - 73
     - 73.1
   * - ff:high:125:1.62
     - 0
     - 6.213
     - 1.07
     - 60.9
     - -0.7933
     - 116.1
     - 75.88
     - 104.4
   * - ff:low:125:1.62
     - 19
     - 6.48
     - 0.9477
     - 61.17
     - -0.4207
     - 114.7
     - 61.19
     - 77.11
   * - ss:low:-40:1.62
     - 25
     - 6.392
     - 0.5263
     - 61.03
     - -0.8609
     - 114.3
     - 71.54
     - 64.36
   * - ff:high:125:1.98
     - 0
     - 6.207
     - 1.111
     - 60.91
     - -0.8754
     - 116
     - 79.22
     - 244.6
   * - tt:high:125:1.8
     - 0
     - 6.274
     - 0.9349
     - 61.13
     - -0.6159
     - 115.2
     - 79.03
     - 147.7
