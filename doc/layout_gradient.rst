.. Written by benches/layout_records.py gradient (make layout-records) at f21329f; do not edit.

.. list-table:: Filter at tt with a threshold gradient across the drawn op-amp
   :header-rows: 1

   * - gradient
     - fc_mhz
     - ripple_db
     - psrr_db
     - irr_db
     - gain_db
   * - none
     - 6.378
     - 0.4384
     - 94.5
     - 60.7
     - -1.482
   * - 1 mV across x
     - 6.378
     - 0.4384
     - 81.13
     - 60.7
     - -1.482
   * - 1 mV across y
     - 6.378
     - 0.4364
     - 94.57
     - 60.7
     - -1.479
