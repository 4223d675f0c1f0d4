.. Written by benches/retrim.py (make retrim) at 2da86d4; do not edit.

.. list-table:: Code held across temperature, from make retrim
   :header-rows: 1

   * - passives
     - trim_temp_c
     - code
     - temp_c
     - gain_db
     - fc_mhz
     - ripple_db
   * - low
     - -40
     - 26
     - -40
     - 0
     - 6.4017
     - 0.528
   * - low
     - -40
     - 26
     - -40
     - 18
     - 6.3838
     - 0.424
   * - low
     - -40
     - 26
     - 0
     - 0
     - 6.3053
     - 0.531
   * - low
     - -40
     - 26
     - 0
     - 18
     - 6.2878
     - 0.480
   * - low
     - -40
     - 26
     - 27
     - 0
     - 6.2287
     - 0.951
   * - low
     - -40
     - 26
     - 27
     - 18
     - 6.2119
     - 1.091
   * - low
     - -40
     - 26
     - 60
     - 0
     - 6.1238
     - 2.277
   * - low
     - -40
     - 26
     - 60
     - 18
     - 6.1077
     - 2.573
   * - low
     - -40
     - 26
     - 90
     - 0
     - 6.0185
     - 4.274
   * - low
     - -40
     - 26
     - 90
     - 18
     - 6.0029
     - 4.663
   * - low
     - -40
     - 26
     - 125
     - 0
     - 5.8850
     - 7.303
   * - low
     - -40
     - 26
     - 125
     - 18
     - 5.8701
     - 7.701
   * - high
     - 125
     - 0
     - -40
     - 0
     - 6.9878
     - 4.052
   * - high
     - 125
     - 0
     - -40
     - 18
     - 7.0158
     - 4.363
   * - high
     - 125
     - 0
     - 0
     - 0
     - 6.8809
     - 2.962
   * - high
     - 125
     - 0
     - 0
     - 18
     - 6.9080
     - 3.257
   * - high
     - 125
     - 0
     - 27
     - 0
     - 6.7966
     - 2.206
   * - high
     - 125
     - 0
     - 27
     - 18
     - 6.8234
     - 2.477
   * - high
     - 125
     - 0
     - 60
     - 0
     - 6.6810
     - 1.374
   * - high
     - 125
     - 0
     - 60
     - 18
     - 6.7074
     - 1.598
   * - high
     - 125
     - 0
     - 90
     - 0
     - 6.5646
     - 0.816
   * - high
     - 125
     - 0
     - 90
     - 18
     - 6.5906
     - 0.981
   * - high
     - 125
     - 0
     - 125
     - 0
     - 6.4166
     - 0.557
   * - high
     - 125
     - 0
     - 125
     - 18
     - 6.4422
     - 0.567
