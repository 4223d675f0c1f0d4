.. Written by benches/compensation.py (make compensation) at 278ffd1; do not edit.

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
     - 6.416
     - 0.2434
     - 0.4469
     - 60.79
     - -
   * - as_built
     - slow_cold
     - 3
     - 6.39
     - -0.1517
     - 0.6461
     - 60.38
     - -
   * - as_built
     - fast_hot
     - 22
     - 6.351
     - -0.7728
     - 0.5281
     - 60.82
     - -
   * - rc_shorted
     - tt
     - 10
     - 7.827
     - 22.3
     - 1.815
     - 63.28
     - -
   * - rc_shorted
     - slow_cold
     - -
     - -
     - -
     - -
     - -
     - trim code 3 ends +2.50 dB from the 13.00 dB target; beyond 2.5 dB
   * - rc_shorted
     - fast_hot
     - 21
     - 7.693
     - 20.21
     - 3.539
     - 63.27
     - -
   * - fixed_bias
     - tt
     - 11
     - 6.417
     - 0.2591
     - 0.4566
     - 60.75
     - -
   * - fixed_bias
     - slow_cold
     - 3
     - 6.382
     - -0.2775
     - 0.5314
     - 60.74
     - -
   * - fixed_bias
     - fast_hot
     - 22
     - 6.355
     - -0.7106
     - 0.7878
     - 60.2
     - -
