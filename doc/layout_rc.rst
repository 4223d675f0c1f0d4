.. Written by benches/layout_records.py rc (make layout-records) at 278ffd1; do not edit.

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
     - 0.4469
     - 83.85
     - 60.79
     - -1.073
     - 60.71
     - 14.85
     - 66.23
     - 18.99
   * - with the port resistance of the resistive extraction
     - 6.416
     - 0.4453
     - 84.01
     - 60.8
     - -1.063
     - 61.64
     - 14.91
     - 65.99
     - 19.05
