.. Written by benches/model_records.py (make model-records); do not edit.

.. list-table:: Input-referred noise (nV/rtHz) at 6.4 MHz by source, nominal die at its trimmed code (tt 11, slow_cold 3, fast_hot 21), from the error model (make model-records)
   :header-rows: 1

   * - Source
     - tt
     - slow_cold
     - fast_hot
   * - Input resistors
     - 18.2
     - 16.8
     - 20.1
   * - Termination and ladder
     - 33.5
     - 31.0
     - 37.1
   * - Cross resistors
     - 65.1
     - 60.1
     - 72.1
   * - Rc with switches
     - 12.8
     - 11.9
     - 14.1
   * - Op-amps
     - 68.3
     - 55.7
     - 86.3
   * - Isolation and load
     - 3.3
     - 3.1
     - 3.6
   * - Total
     - 102.7
     - 90.0
     - 121.0
