.. Written by benches/model_records.py (make model-records); do not edit.

.. list-table:: Relative sigma of the blocks from the kit's mismatch draws at tt, from the error model (make model-records)
   :header-rows: 1

   * - Block
     - Geometry
     - Draws
     - Sigma (%)
     - Sigma of a model element (%)
   * - Input bank segment
     - w=1.41 l=85.2
     - 400 instances, 5 seeds
     - 0.189
     - 0.134 at 0 dB
   * - res_high_po segment
     - w=1.41 l=85.6
     - 400 instances, 5 seeds
     - 0.188
     - 0.094
   * - res_high_po segment of the ladder from I2
     - w=1.41 l=51.1
     - 400 instances, 5 seeds
     - 0.243
     - 0.121
   * - Test resistor
     - w=1.41 l=85.63
     - 400 instances, 5 seeds
     - 0.184
     - 0.130
   * - Cross resistor 1
     - w=1.41 l=19.2
     - 400 instances, 5 seeds
     - 0.429
     - 0.303
   * - Cross resistor 2
     - w=1.41 l=16.68
     - 400 instances, 5 seeds
     - 0.493
     - 0.349
   * - Cross resistor 3
     - w=1.41 l=19.2
     - 400 instances, 5 seeds
     - 0.467
     - 0.330
   * - Rc of I1
     - w=5.73 l=1.74
     - 400 instances, 5 seeds
     - 0.984
     - 0.696
   * - Rc of I2
     - w=5.73 l=1.25
     - 400 instances, 5 seeds
     - 1.193
     - 0.843
   * - Rc of I3
     - w=5.73 l=2.25
     - 400 instances, 5 seeds
     - 0.876
     - 0.619
   * - Capacitor bank of I1
     - cnom=4.59p, code 10
     - 100 instances, 5 seeds
     - 0.0092
     - 0.0065
   * - Capacitor bank of I2
     - cnom=5.53p, code 10
     - 100 instances, 5 seeds
     - 0.0092
     - 0.0065
   * - Capacitor bank of I3
     - cnom=4.85p, code 10
     - 100 instances, 5 seeds
     - 0.0105
     - 0.0074
   * - Op-amp wt of I1 in place
     - code 10
     - 8 of 8 seeds
     - 2.74
     - 2.74
   * - Op-amp wt of I2 in place
     - code 10
     - 8 of 8 seeds
     - 2.99
     - 2.99
   * - Op-amp wt of I3 in place
     - code 10
     - 8 of 8 seeds
     - 2.30
     - 2.30

The wt of the three stages are correlated over the seeds (coefficients 0.10 to 0.43), mostly through the shared bias, but every die draws the wt of each node on its own, which overstates the spread between the nodes.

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
     - 1.1328
     - 0.8773
     - 4.43
     - 4.09

At tt every die draws one factor for all its resistors and, independently, another for all its capacitors from these split normal distributions. Its wt is scaled by 1/(R C) on the assumption that the constant-gm bias makes gm follow 1/R.
