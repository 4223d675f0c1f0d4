.. Written by benches/layout_records.py gradient (make layout-records) at 278ffd1; do not edit.

.. list-table:: Filter at tt with a threshold gradient across the drawn op-amp
   :header-rows: 1

   * - gradient
     - fc_mhz
     - ripple_db
     - psrr_db
     - irr_db
     - gain_db
   * - none
     - 6.416
     - 0.4469
     - 83.85
     - 60.79
     - -1.073
   * - 1 mV across x
     - 6.416
     - 0.4469
     - 76.71
     - 60.79
     - -1.073
   * - 1 mV across y
     - 6.416
     - 0.4465
     - 83.74
     - 60.79
     - -1.07
