.. Written by benches/model_records.py (make model-records); do not edit.

.. list-table:: Input-referred noise (nV/rtHz) at 6.4 MHz by source, nominal die at its trimmed code (tt 10, slow_cold 2, fast_hot 20), from the error model (make model-records)
   :header-rows: 1

   * - Source
     - tt
     - slow_cold
     - fast_hot
   * - Input resistors
     - 18.2
     - 17.0
     - 20.1
   * - Termination and ladder
     - 36.6
     - 35.0
     - 40.3
   * - Cross resistors
     - 70.3
     - 67.2
     - 77.5
   * - Rc with switches
     - 12.7
     - 12.3
     - 13.8
   * - Op-amps
     - 82.8
     - 69.4
     - 103.4
   * - Isolation and load
     - 3.2
     - 3.2
     - 3.5
   * - Total
     - 116.9
     - 104.9
     - 137.5
