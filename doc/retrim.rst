.. Written by benches/retrim.py (make retrim) at e691a42; do not edit.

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
     - 26
     - -40
     - 6.3827
     - 0.471
   * - low
     - -40
     - 26
     - 0
     - 6.2852
     - 0.527
   * - low
     - -40
     - 26
     - 27
     - 6.2079
     - 1.138
   * - low
     - -40
     - 26
     - 60
     - 6.1019
     - 2.651
   * - low
     - -40
     - 26
     - 90
     - 5.9954
     - 4.793
   * - low
     - -40
     - 26
     - 125
     - 5.8606
     - 7.898
   * - high
     - 125
     - 0
     - -40
     - 6.9978
     - 4.131
   * - high
     - 125
     - 0
     - 0
     - 6.8892
     - 3.039
   * - high
     - 125
     - 0
     - 27
     - 6.8034
     - 2.283
   * - high
     - 125
     - 0
     - 60
     - 6.6858
     - 1.452
   * - high
     - 125
     - 0
     - 90
     - 6.5673
     - 0.898
   * - high
     - 125
     - 0
     - 125
     - 6.4163
     - 0.560
