.. Written by benches/layout_records.py gradient (make layout-records) at 51c4b68; do not edit.

.. list-table:: Filter at tt with a threshold gradient across the drawn op-amp
   :header-rows: 1

   * - gradient
     - fc_mhz
     - ripple_db
     - psrr_db
     - irr_db
     - gain_db
   * - none
     - 6.375
     - 0.4582
     - 88.63
     - 60.7
     - -1.348
   * - 1 mV across x
     - 6.375
     - 0.4582
     - 79.57
     - 60.7
     - -1.348
   * - 1 mV across y
     - 6.375
     - 0.4578
     - 88.66
     - 60.71
     - -1.345
