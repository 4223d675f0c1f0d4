.. Written by benches/retrim.py (make retrim); do not edit.

.. list-table:: Code held across temperature, from make retrim
   :header-rows: 1

   * - passives
     - trim_temp_c
     - code
     - temp_c
     - fc_mhz
     - ripple_db
   * - low
     - -40
     - 25
     - -40
     - 6.3528
     - 0.600
   * - low
     - -40
     - 25
     - 0
     - 6.2529
     - 0.724
   * - low
     - -40
     - 25
     - 27
     - 6.1748
     - 1.363
   * - low
     - -40
     - 25
     - 60
     - 6.0683
     - 3.479
   * - low
     - -40
     - 25
     - 90
     - 5.9617
     - 6.148
   * - low
     - -40
     - 25
     - 125
     - 5.8286
     - 9.600
   * - high
     - 125
     - 0
     - -40
     - 6.8472
     - 2.592
   * - high
     - 125
     - 0
     - 0
     - 6.7376
     - 1.710
   * - high
     - 125
     - 0
     - 27
     - 6.6525
     - 1.224
   * - high
     - 125
     - 0
     - 60
     - 6.5380
     - 0.847
   * - high
     - 125
     - 0
     - 90
     - 6.4262
     - 0.870
   * - high
     - 125
     - 0
     - 125
     - 6.2742
     - 0.935
