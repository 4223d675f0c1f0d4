.. Written by benches/model_records.py (make model-records); do not edit.

.. list-table:: Input-referred noise (nV/rtHz) at 6.4 MHz by source, nominal die at its trimmed code (tt 11, slow_cold 3, fast_hot 21), from the error model (make model-records)
   :header-rows: 1

   * - Source
     - tt
     - slow_cold
     - fast_hot
   * - Input resistors
     - 18.3
     - 17.0
     - 20.1
   * - Termination and ladder
     - 36.7
     - 34.4
     - 40.5
   * - Cross resistors
     - 70.4
     - 66.1
     - 77.9
   * - Rc with switches
     - 13.2
     - 12.5
     - 14.4
   * - Op-amps
     - 79.1
     - 65.5
     - 99.6
   * - Isolation and load
     - 3.2
     - 3.1
     - 3.6
   * - Total
     - 114.3
     - 101.5
     - 135.1
