.. Written by benches/model_records.py (make model-records); do not edit.

.. list-table:: Input-referred noise (nV/rtHz) at 6.4 MHz by source, nominal die at its trimmed code (tt 11, slow_cold 3, fast_hot 21), from the error model (make model-records)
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
     - 35.1
     - 40.3
   * - Cross resistors
     - 70.4
     - 67.5
     - 77.6
   * - Rc with switches
     - 13.2
     - 12.9
     - 14.3
   * - Op-amps
     - 84.5
     - 71.5
     - 105.1
   * - Isolation and load
     - 3.2
     - 3.2
     - 3.5
   * - Total
     - 118.1
     - 106.6
     - 139.0
