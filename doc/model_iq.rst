.. Written by benches/model_records.py (make model-records); do not edit.

.. list-table:: Image rejection (dB) of the nominal die at tt and code 11 against the mixer's gain and phase imbalance, from the error model (make model-records)
   :header-rows: 1

   * - Gain imbalance (%)
     - 0 deg
     - 0.5 deg
     - 1 deg
     - 2 deg
     - 5 deg
   * - 0
     - 61.1
     - 45.9
     - 40.5
     - 34.8
     - 27.1
   * - 0.5
     - 49.4
     - 44.7
     - 40.2
     - 34.7
     - 27.0
   * - 1
     - 44.7
     - 42.6
     - 39.3
     - 34.5
     - 27.0
   * - 2
     - 39.3
     - 38.7
     - 37.1
     - 33.6
     - 26.8
   * - 5
     - 31.9
     - 31.8
     - 31.5
     - 30.2
     - 25.9
