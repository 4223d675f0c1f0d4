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
     - 32.7
     - 30.2
     - 36.2
   * - Cross resistors
     - 63.7
     - 58.8
     - 70.5
   * - Rc with switches
     - 11.0
     - 10.2
     - 12.0
   * - Op-amps
     - 67.2
     - 54.8
     - 84.9
   * - Isolation and load
     - 3.0
     - 2.8
     - 3.3
   * - Total
     - 100.5
     - 88.1
     - 118.5
