.. Written by benches/layout_records.py rc (make layout-records) at f21329f; do not edit.

.. list-table:: Filter at tt with the drawn op-amp without and with its port resistance
   :header-rows: 1

   * - extraction
     - fc_mhz
     - ripple_db
     - psrr_db
     - irr_db
     - gain_db
     - pm_deg
     - gm_db
     - cm_pm_deg
     - cm_gm_db
   * - capacitance only with fingers merged
     - 6.378
     - 0.4384
     - 94.5
     - 60.7
     - -1.482
     - 67.1
     - 12.84
     - 65.33
     - 16
   * - with the port resistance of the resistive extraction
     - 6.378
     - 0.4314
     - 93.92
     - 60.7
     - -1.473
     - 66.4
     - 12.75
     - 65.1
     - 16.01
