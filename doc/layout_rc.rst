.. Written by benches/layout_records.py rc (make layout-records) at 82ab003; do not edit.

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
     - 6.375
     - 0.4582
     - 88.63
     - 60.7
     - -1.348
     - 63.15
     - 13.99
     - 63.54
     - 16.23
   * - with the port resistance of the resistive extraction
     - 6.375
     - 0.457
     - 88.35
     - 60.71
     - -1.339
     - 62.92
     - 13.08
     - 63.37
     - 16.09
