.. Written by benches/retrim.py (make retrim) at 8c4816c; do not edit.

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
     - 6.3928
     - 0.413
   * - low
     - -40
     - 26
     - -40
     - 18
     - 6.3749
     - 0.332
   * - low
     - -40
     - 26
     - 0
     - 0
     - 6.2964
     - 0.592
   * - low
     - -40
     - 26
     - 0
     - 18
     - 6.2790
     - 0.647
   * - low
     - -40
     - 26
     - 27
     - 0
     - 6.2201
     - 1.130
   * - low
     - -40
     - 26
     - 27
     - 18
     - 6.2032
     - 1.288
   * - low
     - -40
     - 26
     - 60
     - 0
     - 6.1153
     - 2.458
   * - low
     - -40
     - 26
     - 60
     - 18
     - 6.0990
     - 2.760
   * - low
     - -40
     - 26
     - 90
     - 0
     - 6.0100
     - 4.403
   * - low
     - -40
     - 26
     - 90
     - 18
     - 5.9943
     - 4.792
   * - low
     - -40
     - 26
     - 125
     - 0
     - 5.8768
     - 7.342
   * - low
     - -40
     - 26
     - 125
     - 18
     - 5.8618
     - 7.742
   * - high
     - 125
     - 0
     - -40
     - 0
     - 6.9767
     - 3.954
   * - high
     - 125
     - 0
     - -40
     - 18
     - 7.0051
     - 4.264
   * - high
     - 125
     - 0
     - 0
     - 0
     - 6.8701
     - 2.885
   * - high
     - 125
     - 0
     - 0
     - 18
     - 6.8977
     - 3.178
   * - high
     - 125
     - 0
     - 27
     - 0
     - 6.7858
     - 2.140
   * - high
     - 125
     - 0
     - 27
     - 18
     - 6.8131
     - 2.411
   * - high
     - 125
     - 0
     - 60
     - 0
     - 6.6704
     - 1.317
   * - high
     - 125
     - 0
     - 60
     - 18
     - 6.6973
     - 1.542
   * - high
     - 125
     - 0
     - 90
     - 0
     - 6.5542
     - 0.756
   * - high
     - 125
     - 0
     - 90
     - 18
     - 6.5807
     - 0.924
   * - high
     - 125
     - 0
     - 125
     - 0
     - 6.4064
     - 0.536
   * - high
     - 125
     - 0
     - 125
     - 18
     - 6.4324
     - 0.499
