.. Written by benches/compensation.py (make compensation); do not edit.

.. list-table:: Trim with each part of the compensation removed, from make compensation
   :header-rows: 1

   * - variant
     - corner
     - code
     - fc_mhz
     - centre_error_pct
     - ripple_db
     - irr_db
     - failure
   * - as_built
     - tt
     - 11
     - 6.404
     - 0.06453
     - 0.8917
     - 61.45
     - -
   * - as_built
     - slow_cold
     - 3
     - 6.429
     - 0.4534
     - 0.6959
     - 61.25
     - -
   * - as_built
     - fast_hot
     - 21
     - 6.409
     - 0.1367
     - 0.9218
     - 61.39
     - -
   * - rc_shorted
     - tt
     - 10
     - 7.779
     - 21.54
     - 2.097
     - 63.48
     - -
   * - rc_shorted
     - slow_cold
     - 3
     - 7.624
     - 19.13
     - 4.188
     - 63.28
     - -
   * - rc_shorted
     - fast_hot
     - 20
     - 7.735
     - 20.86
     - 2.473
     - 63.51
     - -
   * - fixed_bias
     - tt
     - 11
     - 6.405
     - 0.08062
     - 0.8089
     - 61.39
     - -
   * - fixed_bias
     - slow_cold
     - 3
     - 6.42
     - 0.3202
     - 1.502
     - 61.62
     - -
   * - fixed_bias
     - fast_hot
     - 21
     - 6.416
     - 0.2505
     - 0.652
     - 60.79
     - -
