.. Written by benches/retrim.py (make retrim) at 5dbe373; do not edit.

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
     - 25
     - -40
     - 0
     - 6.4462
     - 0.633
   * - low
     - -40
     - 25
     - -40
     - 18
     - 6.4244
     - 0.574
   * - low
     - -40
     - 25
     - 0
     - 0
     - 6.3486
     - 0.660
   * - low
     - -40
     - 25
     - 0
     - 18
     - 6.3274
     - 0.587
   * - low
     - -40
     - 25
     - 27
     - 0
     - 6.2713
     - 0.655
   * - low
     - -40
     - 25
     - 27
     - 18
     - 6.2506
     - 0.581
   * - low
     - -40
     - 25
     - 60
     - 0
     - 6.1653
     - 1.464
   * - low
     - -40
     - 25
     - 60
     - 18
     - 6.1455
     - 1.857
   * - low
     - -40
     - 25
     - 90
     - 0
     - 6.0591
     - 3.392
   * - low
     - -40
     - 25
     - 90
     - 18
     - 6.0397
     - 3.931
   * - low
     - -40
     - 25
     - 125
     - 0
     - 5.9243
     - 6.505
   * - low
     - -40
     - 25
     - 125
     - 18
     - 5.9058
     - 7.075
   * - high
     - 125
     - 0
     - -40
     - 0
     - 6.8341
     - 2.599
   * - high
     - 125
     - 0
     - -40
     - 18
     - 6.8541
     - 2.805
   * - high
     - 125
     - 0
     - 0
     - 0
     - 6.7293
     - 1.753
   * - high
     - 125
     - 0
     - 0
     - 18
     - 6.7485
     - 1.936
   * - high
     - 125
     - 0
     - 27
     - 0
     - 6.6467
     - 1.231
   * - high
     - 125
     - 0
     - 27
     - 18
     - 6.6657
     - 1.389
   * - high
     - 125
     - 0
     - 60
     - 0
     - 6.5334
     - 0.735
   * - high
     - 125
     - 0
     - 60
     - 18
     - 6.5521
     - 0.851
   * - high
     - 125
     - 0
     - 90
     - 0
     - 6.4194
     - 0.638
   * - high
     - 125
     - 0
     - 90
     - 18
     - 6.4379
     - 0.537
   * - high
     - 125
     - 0
     - 125
     - 0
     - 6.2745
     - 1.069
   * - high
     - 125
     - 0
     - 125
     - 18
     - 6.2923
     - 0.945
