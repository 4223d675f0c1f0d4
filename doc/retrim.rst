.. Written by benches/retrim.py (make retrim) at 278ffd1; do not edit.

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
     - 27
     - -40
     - 0
     - 6.3801
     - 0.605
   * - low
     - -40
     - 27
     - -40
     - 18
     - 6.3569
     - 0.539
   * - low
     - -40
     - 27
     - 0
     - 0
     - 6.2836
     - 0.612
   * - low
     - -40
     - 27
     - 0
     - 18
     - 6.2611
     - 0.543
   * - low
     - -40
     - 27
     - 27
     - 0
     - 6.2071
     - 0.908
   * - low
     - -40
     - 27
     - 27
     - 18
     - 6.1853
     - 1.235
   * - low
     - -40
     - 27
     - 60
     - 0
     - 6.1023
     - 2.498
   * - low
     - -40
     - 27
     - 60
     - 18
     - 6.0812
     - 3.021
   * - low
     - -40
     - 27
     - 90
     - 0
     - 5.9971
     - 4.743
   * - low
     - -40
     - 27
     - 90
     - 18
     - 5.9766
     - 5.347
   * - low
     - -40
     - 27
     - 125
     - 0
     - 5.8637
     - 7.952
   * - low
     - -40
     - 27
     - 125
     - 18
     - 5.8440
     - 8.526
   * - high
     - 125
     - 0
     - -40
     - 0
     - 6.9855
     - 4.135
   * - high
     - 125
     - 0
     - -40
     - 18
     - 7.0071
     - 4.355
   * - high
     - 125
     - 0
     - 0
     - 0
     - 6.8785
     - 3.084
   * - high
     - 125
     - 0
     - 0
     - 18
     - 6.8992
     - 3.296
   * - high
     - 125
     - 0
     - 27
     - 0
     - 6.7940
     - 2.344
   * - high
     - 125
     - 0
     - 27
     - 18
     - 6.8145
     - 2.546
   * - high
     - 125
     - 0
     - 60
     - 0
     - 6.6782
     - 1.506
   * - high
     - 125
     - 0
     - 60
     - 18
     - 6.6985
     - 1.681
   * - high
     - 125
     - 0
     - 90
     - 0
     - 6.5617
     - 0.907
   * - high
     - 125
     - 0
     - 90
     - 18
     - 6.5817
     - 1.043
   * - high
     - 125
     - 0
     - 125
     - 0
     - 6.4134
     - 0.811
   * - high
     - 125
     - 0
     - 125
     - 18
     - 6.4329
     - 0.694
