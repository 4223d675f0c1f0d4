.. Written by benches/model_records.py (make model-records); do not edit.

.. list-table:: Code trimmed at 27 C and held across temperature, tt and 1.8 V, against a retrim at each temperature, from the error model (make model-records)
   :header-rows: 1

   * - Temperature (C)
     - Held code
     - Held fc (MHz)
     - Held centre error (%)
     - Held ripple (dB)
     - Retrimmed code
     - Retrimmed fc (MHz)
     - Retrimmed centre error (%)
     - Retrimmed ripple (dB)
   * - -40
     - 11
     - 6.5599
     - +2.50
     - 0.620
     - 12
     - 6.4054
     - +0.08
     - 0.457
   * - 0
     - 11
     - 6.4602
     - +0.94
     - 0.457
     - 11
     - 6.4602
     - +0.94
     - 0.457
   * - 27
     - 11
     - 6.3813
     - -0.29
     - 0.455
     - 11
     - 6.3813
     - -0.29
     - 0.455
   * - 50
     - 11
     - 6.3075
     - -1.45
     - 0.565
     - 10
     - 6.4630
     - +0.98
     - 0.460
   * - 85
     - 11
     - 6.1836
     - -3.38
     - 1.538
     - 10
     - 6.3362
     - -1.00
     - 0.467
   * - 125
     - 11
     - 6.0275
     - -5.82
     - 4.159
     - 9
     - 6.3325
     - -1.05
     - 0.486

With the code held, a line fitted over -40 to 125 C gives a centre drift of -0.0506% per degree, so the centre error of the held code reaches 1% after a change of 20 C.
