.. Written by benches/layout_records.py gradient (make layout-records) at 5dbe373; do not edit.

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
     - 0.4496
     - 84.34
     - 60.79
     - -1.06
   * - 1 mV across x
     - 6.416
     - 0.4496
     - 77.13
     - 60.79
     - -1.06
   * - 1 mV across y
     - 6.416
     - 0.4503
     - 84.33
     - 60.8
     - -1.057
