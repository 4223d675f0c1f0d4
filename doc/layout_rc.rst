.. Written by benches/layout_records.py rc (make layout-records) at 5dbe373; do not edit.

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
     - 6.416
     - 0.4496
     - 84.34
     - 60.79
     - -1.06
     - 60.85
     - 15.89
     - 66.18
     - 18.95
   * - with the port resistance of the resistive extraction
     - 6.417
     - 0.4523
     - 84.58
     - 60.8
     - -1.05
     - 61.65
     - 14.91
     - 65.95
     - 18.15
