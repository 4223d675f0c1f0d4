.. Written by benches/layout_records.py gradient, main('gradient') with one worker, at cefa2f8; do not edit.

.. list-table:: Filter at tt with a threshold gradient across the drawn op-amp
   :header-rows: 1

   * - gradient
     - fc_mhz
     - ripple_db
     - psrr_db
     - irr_db
     - gain_db
   * - none
     - 6.404
     - 0.7737
     - 89.76
     - 61.36
     - -0.4561
   * - 1 mV across x
     - 6.404
     - 0.7736
     - 79.47
     - 61.36
     - -0.4562
   * - 1 mV across y
     - 6.404
     - 0.7766
     - 89.58
     - 61.36
     - -0.4537
