.. Written by benches/model_records.py (make model-records); do not edit.

.. list-table:: Relative sigma of the blocks from the kit's mismatch draws at tt, from the error model (make model-records)
   :header-rows: 1

   * - Block
     - Geometry
     - Draws
     - Sigma (%)
     - Sigma of a model element (%)
   * - res_high_po segment
     - w=1.41 l=85.6
     - 400 instances, 5 seeds
     - 0.189
     - input 0.134, termination and ladder 0.094
   * - Test resistor
     - w=1.41 l=85.63
     - 400 instances, 5 seeds
     - 0.188
     - 0.133
   * - Cross resistor 1
     - w=1.41 l=19.2
     - 400 instances, 5 seeds
     - 0.431
     - 0.305
   * - Cross resistor 2
     - w=1.41 l=28.5
     - 400 instances, 5 seeds
     - 0.340
     - 0.240
   * - Cross resistor 3
     - w=1.41 l=19.2
     - 400 instances, 5 seeds
     - 0.429
     - 0.303
   * - Rc of I1
     - w=5.73 l=1.85
     - 400 instances, 5 seeds
     - 0.973
     - 0.688
   * - Rc of I2
     - w=5.73 l=2.92
     - 400 instances, 5 seeds
     - 0.759
     - 0.537
   * - Rc of I3
     - w=5.73 l=2.86
     - 400 instances, 5 seeds
     - 0.747
     - 0.528
   * - Capacitor bank of I1
     - cnom=4.94p, code 10
     - 100 instances, 5 seeds
     - 0.0098
     - 0.0069
   * - Capacitor bank of I2
     - cnom=3.40p, code 10
     - 100 instances, 5 seeds
     - 0.0120
     - 0.0085
   * - Capacitor bank of I3
     - cnom=4.98p, code 10
     - 100 instances, 5 seeds
     - 0.0104
     - 0.0073
   * - Op-amp wt of I1 in place
     - code 10
     - 8 of 8 seeds
     - 3.83
     - 3.83
   * - Op-amp wt of I2 in place
     - code 10
     - 8 of 8 seeds
     - 5.12
     - 5.12
   * - Op-amp wt of I3 in place
     - code 10
     - 8 of 8 seeds
     - 3.63
     - 3.63

The wt of the three stages are correlated over the seeds (coefficients 0.48 to 0.52), mostly through the shared bias, but every die draws the wt of each node on its own, which overstates the spread between the nodes.

.. list-table:: Global spread of the passives at tt, each kit corner taken as 3 sigma, from the error model (make model-records)
   :header-rows: 1

   * - Passives
     - High over typical
     - Low over typical
     - Sigma above (%)
     - Sigma below (%)
   * - Resistors (res_high_po segment)
     - 1.1383
     - 0.8526
     - 4.61
     - 4.91
   * - Capacitors (bank of I1, code 10)
     - 1.1243
     - 0.8826
     - 4.14
     - 3.91

At tt every die draws one factor for all its resistors and, independently, another for all its capacitors from these split normal distributions. Its wt is scaled by 1/(R C) on the assumption that the constant-gm bias makes gm follow 1/R.
