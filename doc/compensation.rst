.. Written by benches/compensation.py (make compensation) at e691a42; do not edit.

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
     - 6.375
     - -0.3875
     - 0.4582
     - 60.7
     - -
   * - as_built
     - slow_cold
     - 3
     - 6.4
     - -0.005313
     - 0.4645
     - 60.53
     - -
   * - as_built
     - fast_hot
     - 21
     - 6.38
     - -0.3117
     - 0.4638
     - 60.65
     - -
   * - rc_shorted
     - tt
     - 10
     - 7.781
     - 21.57
     - 2.032
     - 63.43
     - -
   * - rc_shorted
     - slow_cold
     - 3
     - 7.626
     - 19.15
     - 4.068
     - 63.25
     - -
   * - rc_shorted
     - fast_hot
     - 20
     - 7.737
     - 20.89
     - 2.382
     - 63.46
     - -
   * - fixed_bias
     - tt
     - 11
     - 6.376
     - -0.3683
     - 0.4688
     - 60.64
     - -
   * - fixed_bias
     - slow_cold
     - 3
     - 6.386
     - -0.2147
     - 0.552
     - 61.02
     - -
   * - fixed_bias
     - fast_hot
     - 21
     - 6.386
     - -0.2206
     - 0.7452
     - 60.04
     - -
